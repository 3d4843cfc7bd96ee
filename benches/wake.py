"""Wake bench: the whole receiver recovers the frame from the preamble's settled point."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import manchester
import receiver
import spicerun

HALF_BIT = 50e-6
BITS = manchester.PREAMBLE_TAIL + manchester.PATTERN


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


def main():
    carrier = spicerun.parameter("carrier_mv") * 1e-3
    vdd = spicerun.parameter("vdd")

    # RF LINK GAIN AND IDLE DETECTOR LEVELS
    idle = spicerun.run("wake_idle", receiver.PINS + "Vgen gen 0 dc 0 ac 1\n" + f"""
.control
op
let dp = v(xafe.det_p)
let dn = v(xafe.det_n)
echo "det_p_off = $&dp"
echo "det_n_off = $&dn"
ac lin 1 {receiver.CARRIER_HZ:g} {receiver.CARRIER_HZ:g}
let link = mag(v(rfp) - v(rfn))
echo "link_gain = $&link"
.endc
""")
    det_p_off, det_n_off, link = spicerun.need(idle, "det_p_off", "det_n_off", "link_gain")
    if not link > 0:
        raise spicerun.SimulationFailed("the RF link passes no carrier")
    amplitude = carrier / link

    # DETECTOR LEVELS UNDER A STEADY CARRIER
    steady = spicerun.run("wake_steady", receiver.PINS + receiver.generator(amplitude, "dc 1") + f"""
.control
tran 8n 25u 0 8n
meas tran det_p_on avg v(xafe.det_p) from=18u to=25u
meas tran det_n_on avg v(xafe.det_n) from=18u to=25u
let carrier = v(rfp) - v(rfn)
meas tran carrier_pp pp carrier from=18u to=25u
.endc
""")
    det_p_on, det_n_on, _ = spicerun.need(steady, "det_p_on", "det_n_on", "carrier_pp")
    mean_p, mean_n = (det_p_off + det_p_on) / 2, (det_n_off + det_n_on) / 2

    # FRAME FROM THE SETTLED PREAMBLE
    # The carrier holds the step under 3 ns while it is on. With it off, the 40 ns maximum step leaves a quarter
    # of the frame's time points out and gave the same decisions at tt and 10 mV as 8 ns.
    end = len(BITS) * 2 * HALF_BIT + receiver.CLOCK_PERIOD
    on = manchester.envelope(BITS, HALF_BIT)[2]
    frame = spicerun.run("wake_frame", receiver.PINS + receiver.generator(amplitude, bursts(BITS)) + f"""
.ic v(xafe.det_p)={mean_p:.6f} v(xafe.det_n)={mean_n:.6f}
.save v(clk) v(cmp_out) v(rfp) v(rfn) v(xafe.det_p) v(xafe.det_n) v(xafe.out_p) v(xafe.out_n)
.control
tran 8n {end:.9g} 0 40n
let carrier = v(rfp) - v(rfn)
meas tran carrier_pp pp carrier from={on[0] + 5e-6:.9g} to={on[1] - 5e-6:.9g}
meas tran rfp_pp pp v(rfp) from={on[0] + 5e-6:.9g} to={on[1] - 5e-6:.9g}
meas tran rfn_pp pp v(rfn) from={on[0] + 5e-6:.9g} to={on[1] - 5e-6:.9g}
wrdata frame.txt v(clk) v(cmp_out)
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
    print(f"det_step_mv = {((det_p_on - det_n_on) - (det_p_off - det_n_off)) * 1e3:.4f}")
    print(f"bit_errors = {manchester.bit_errors(halves)}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationFailed, manchester.Garbled, OSError) as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
