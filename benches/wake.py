"""Wake bench: the whole receiver recovers the frame from the preamble's settled point."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import manchester
import receiver
import settle
import spicerun

HALF_BIT = 50e-6
BITS = manchester.PREAMBLE_TAIL + manchester.PATTERN
STRONG = 50e-3  # peak carrier from which the run starts at the carrier-off level


def bursts(bits):
    """PWL of the envelope, 0 or 1, with an edge wherever the half-bit level changes."""
    levels = manchester.halves_of(bits) + [0]
    points, level = ["0 0"], 0
    for index, new in enumerate(levels):
        if new != level:
            start = index * HALF_BIT
            points += [f"{start:.9g} {level}", f"{start + receiver.EDGE:.9g} {new}"]
            level = new
    return "PWL(" + " ".join(points) + ")"


def settled(levels, carrier):
    """Detector levels that the run starts the amplifier centred on.

    Up to a carrier whose outputs stay linear the high-pass centres the slicing level on the mean of the carrier's
    on and off levels. From STRONG up the outputs rail in both halves and the pseudo-resistors' limited currents
    cancel, so with ideal steps the level stays near the carrier-off level (overload bench), where the run starts.
    The detector's slow fall after a strong half-bit would move it over a long preamble, which this start leaves out.
    """
    if carrier >= STRONG:
        return levels["det_p_off"], levels["det_n_off"]
    return ((levels["det_p_off"] + levels["det_p_on"]) / 2, (levels["det_n_off"] + levels["det_n_on"]) / 2)


def main():
    carrier = spicerun.parameter("carrier_mv") * 1e-3
    vdd = spicerun.parameter("vdd")

    # DETECTOR LEVELS, CARRIER OFF AND ON
    levels = receiver.detector(carrier, "wake")
    amplitude = levels["amplitude"]
    start = settled(levels, carrier)

    # FRAME FROM THE SETTLED PREAMBLE
    # The carrier holds the step under 3 ns while it is on. With it off, the 40 ns maximum step leaves a quarter
    # of the frame's time points out and gave the same decisions at tt and 10 mV as 8 ns.
    end = len(BITS) * 2 * HALF_BIT + receiver.CLOCK_PERIOD
    on = manchester.envelope(BITS, HALF_BIT)[2]
    # The fast-settle logic runs beside the chain, its reset released after the first two clock edges.
    frame = spicerun.run("wake_frame", receiver.PINS + receiver.generator(amplitude, bursts(BITS))
                         + settle.logic(vdd, 17e-6) + f"""
.ic v(xafe.det_p)={start[0]:.6f} v(xafe.det_n)={start[1]:.6f}
.save v(clk) v(cmp_out) v(settle) v(rfp) v(rfn) v(xafe.det_p) v(xafe.det_n) v(xafe.out_p) v(xafe.out_n)
.control
set xtrtol=7
tran 8n {end:.9g} 0 40n
let carrier = v(rfp) - v(rfn)
meas tran carrier_pp pp carrier from={on[0] + 5e-6:.9g} to={on[1] - 5e-6:.9g}
meas tran rfp_pp pp v(rfp) from={on[0] + 5e-6:.9g} to={on[1] - 5e-6:.9g}
meas tran rfn_pp pp v(rfn) from={on[0] + 5e-6:.9g} to={on[1] - 5e-6:.9g}
wrdata frame.txt v(clk) v(cmp_out)
wrdata frame_settle.txt v(settle)
let detector = v(xafe.det_p) - v(xafe.det_n)
let swing = v(xafe.out_p) - v(xafe.out_n)
wrdata frame_chain.txt detector swing
.endc
""")
    carrier_pp, rfp_pp, rfn_pp = spicerun.need(frame, "carrier_pp", "rfp_pp", "rfn_pp")

    # DECODE
    made = manchester.decisions_from_file(spicerun.folder() / "frame.txt", vdd, receiver.CLOCK_PERIOD / 2)
    halves = manchester.half_bits(made, 0.0, HALF_BIT, 2 * len(BITS))
    print("recovered half-bits " + "".join(map(str, halves)) + ", sent " + "".join(map(str, manchester.halves_of(BITS))))
    print(f"carrier_mv = {carrier_pp / 2 * 1e3:.4f}")
    print(f"rfp_carrier_mv = {rfp_pp / 2 * 1e3:.4f}")
    print(f"rfn_carrier_mv = {rfn_pp / 2 * 1e3:.4f}")
    print(f"det_step_mv = {levels['step'] * 1e3:.4f}")
    print(f"pulses = {settle.count_pulses(spicerun.folder() / 'frame_settle.txt', vdd, 0.0, end - receiver.CLOCK_PERIOD)}")
    print(f"bit_errors = {manchester.bit_errors(halves)}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationFailed, manchester.Garbled, OSError) as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
