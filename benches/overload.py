"""Overload bench: a strong carrier's Manchester preamble and word on the test path, with the fast-settle logic."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import manchester
import settle
import spicerun
import testpath

PREAMBLE = 20e-3
CLOCKED = 0.3e-3  # the comparator runs from this long before the last two preamble bits


def main():
    carrier = spicerun.parameter("carrier_mv") * 1e-3
    vdd = spicerun.parameter("vdd")
    level_p, level_n, step = testpath.detector(carrier, "overload")

    # PREAMBLE FROM THE CARRIER-OFF LEVEL, THEN THE WORD
    preamble_bits = round(PREAMBLE / (2 * testpath.HALF_BIT))
    bits = (0,) * preamble_bits + manchester.PATTERN
    start = testpath.LEAD
    frame = start + (preamble_bits - len(manchester.PREAMBLE_TAIL)) * 2 * testpath.HALF_BIT
    end = start + len(bits) * 2 * testpath.HALF_BIT
    first_edge = frame - CLOCKED + testpath.CLOCK_PERIOD / 2
    halves = manchester.halves_of(manchester.PREAMBLE_TAIL + manchester.PATTERN)
    last_off = frame + (len(halves) - 1) * testpath.HALF_BIT
    deck = (testpath.PINS + testpath.clock([(first_edge, end + testpath.CLOCK_PERIOD)])
            + testpath.tester(level_p, level_n, step, testpath.frame_changes(bits, start))
            + settle.logic(vdd, first_edge + 1.7 * testpath.CLOCK_PERIOD) + f"""
.save v(clk) v(cmp_out) v(settle) v(xafe.out_p) v(xafe.out_n) v(xafe.xbba.vg_p) v(xafe.xbba.vg_n)
.control
set xtrtol=7
tran 10n {end + testpath.CLOCK_PERIOD:.10g} 0 2u
wrdata overload.txt v(clk) v(cmp_out)
wrdata overload_settle.txt v(settle)
let out_dm = v(xafe.out_p) - v(xafe.out_n)
wrdata overload_out.txt out_dm
let vg_cm = (v(xafe.xbba.vg_p) + v(xafe.xbba.vg_n)) / 2
meas tran cm_rest avg vg_cm from={start - 0.5e-3:.10g} to={start - 0.1e-3:.10g}
meas tran cm_end avg vg_cm from={last_off + 10e-6:.10g} to={last_off + 40e-6:.10g}
.endc
""")
    figures = spicerun.run("overload", deck)
    cm_rest, cm_end = spicerun.need(figures, "cm_rest", "cm_end")

    # DECODE, HOLD AND PULSES
    folder = spicerun.folder()
    made = manchester.decisions_from_file(folder / "overload.txt", vdd, testpath.CLOCK_PERIOD / 2)
    recovered = manchester.half_bits(made, frame, testpath.HALF_BIT, len(halves))
    rows = manchester.read_columns(folder / "overload_out.txt", 2)
    levels = testpath.middle_levels([row[0] for row in rows], [row[1] for row in rows], frame, len(halves))
    margins = testpath.hold_margins(levels, halves)
    pulses = settle.count_pulses(folder / "overload_settle.txt", vdd, start, end)
    print("recovered half-bits " + "".join(map(str, recovered)) + ", sent " + "".join(map(str, halves)))
    print(f"det_step_mv = {step * 1e3:.4f}")
    print(f"bit_errors = {manchester.bit_errors(recovered)}")
    print(f"vg_cm_mv = {(cm_end - cm_rest) * 1e3:.4f}")
    print(f"hold_mv = {min(margins) * 1e3:.4f}")
    print(f"pulses = {pulses}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationFailed, manchester.Garbled, OSError) as error:
        print(f"overload: {error}", file=sys.stderr)
        sys.exit(1)
