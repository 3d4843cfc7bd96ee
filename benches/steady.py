"""Steady bench: a steady strong carrier's step comes and goes on the test path, then a weak preamble and word."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import manchester
import settle
import spicerun
import testpath

STRONG = 300e-3
WEAK = 10e-3
ON = 3e-3  # the steady carrier's length
GAP = 0.5e-3  # from the steady carrier's end to the weak preamble
PREAMBLE = 50e-3
WINDOW = 0.6e-3  # clocked after each change of the steady carrier, for the logic to fire
CLOCKED = 0.3e-3  # clocked from this long before the last two preamble bits


def main():
    vdd = spicerun.parameter("vdd")
    level_p, level_n, strong = testpath.detector(STRONG, "steady_strong")
    _, _, weak = testpath.detector(WEAK, "steady_weak")

    # STEADY CARRIER, THEN THE WEAK PREAMBLE AND WORD
    # The weak frame's levels are scaled into the strong step, so that one PWL source carries both.
    on, off = testpath.LEAD, testpath.LEAD + ON
    preamble_bits = round(PREAMBLE / (2 * testpath.HALF_BIT))
    bits = (0,) * preamble_bits + manchester.PATTERN
    start = off + GAP
    frame = start + (preamble_bits - len(manchester.PREAMBLE_TAIL)) * 2 * testpath.HALF_BIT
    end = start + len(bits) * 2 * testpath.HALF_BIT
    changes = [(on, 1), (off, 0)] + [(time, half * weak / strong) for time, half in testpath.frame_changes(bits, start)]
    period = testpath.CLOCK_PERIOD
    windows = [(on - 2 * period + period / 2, on + WINDOW), (off + period / 2, off + WINDOW),
               (frame - CLOCKED + period / 2, end + period)]
    halves = manchester.halves_of(manchester.PREAMBLE_TAIL + manchester.PATTERN)
    last_off = frame + (len(halves) - 1) * testpath.HALF_BIT
    deck = (testpath.PINS + testpath.clock(windows) + testpath.tester(level_p, level_n, strong, changes)
            + settle.logic(vdd, windows[0][0] + 1.7 * period) + f"""
.save v(clk) v(cmp_out) v(settle) v(xafe.out_p) v(xafe.out_n) v(xafe.xbba.vg_p) v(xafe.xbba.vg_n)
.control
set xtrtol=7
tran 10n {end + period:.10g} 0 2u
wrdata steady.txt v(clk) v(cmp_out)
wrdata steady_settle.txt v(settle)
let vg_cm = (v(xafe.xbba.vg_p) + v(xafe.xbba.vg_n)) / 2
let vg_dm = v(xafe.xbba.vg_p) - v(xafe.xbba.vg_n)
meas tran cm_rest avg vg_cm from={on - 0.5e-3:.10g} to={on - 0.1e-3:.10g}
meas tran cm_end avg vg_cm from={last_off + 10e-6:.10g} to={last_off + 40e-6:.10g}
meas tran dm_held avg vg_dm from={off + WINDOW - 0.1e-3:.10g} to={off + WINDOW:.10g}
.endc
""")
    figures = spicerun.run("steady", deck)
    cm_rest, cm_end, dm_held = spicerun.need(figures, "cm_rest", "cm_end", "dm_held")

    # DECODE AND PULSES
    folder = spicerun.folder()
    made = manchester.decisions_from_file(folder / "steady.txt", vdd, period / 2)
    recovered = manchester.half_bits(made, frame, testpath.HALF_BIT, len(halves))
    print("recovered half-bits " + "".join(map(str, recovered)) + ", sent " + "".join(map(str, halves)))
    print(f"strong_step_mv = {strong * 1e3:.4f}")
    print(f"weak_step_mv = {weak * 1e3:.4f}")
    print(f"pulses_on = {settle.count_pulses(folder / 'steady_settle.txt', vdd, on, off)}")
    print(f"pulses_off = {settle.count_pulses(folder / 'steady_settle.txt', vdd, off, start)}")
    print(f"vg_dm_after_mv = {dm_held * 1e3:.4f}")
    print(f"bit_errors = {manchester.bit_errors(recovered)}")
    print(f"vg_cm_mv = {(cm_end - cm_rest) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationFailed, manchester.Garbled, OSError) as error:
        print(f"steady: {error}", file=sys.stderr)
        sys.exit(1)
