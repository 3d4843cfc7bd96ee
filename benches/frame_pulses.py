"""Frame pulses bench: a 10 mV word on the test path of a far-offset mismatch sample must not fire the fast-settle logic."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import manchester
import settle
import spicerun
import testpath

CARRIER = 10e-3
SAMPLE = 14  # the threshold run's sample farthest from its mean, 2.2 sigma (design notes, Wake range)
WORDS = 2
LEAD_BITS = 3  # preamble bits clocked before the first word
# A half-bit longer by a twelfth of the clock period moves the decisions across the whole period over one word's
# twelve half-bits, so that every phase of the comparator clock against the frame is met within a run.
HALF_BIT = testpath.HALF_BIT + testpath.CLOCK_PERIOD / 12


def main():
    vdd = spicerun.parameter("vdd")
    header = spicerun.mismatch_header(SAMPLE)
    # The step comes from the nominal detector: the 10-sample det row moves it by under 0.1%.
    level_p, level_n, step = testpath.detector(CARRIER, "frame_pulses")

    # PREAMBLE, THEN THE WORD TWICE, ALL AT THE SLOW HALF-BIT
    # The operating point is taken with tp at the mean of the carrier's on and off levels, the point that a
    # weak preamble settles the amplifier to, as in the wake bench.
    bits = (0,) * LEAD_BITS + (manchester.PREAMBLE_TAIL + manchester.PATTERN) * WORDS
    start = testpath.LEAD
    changes = [(start + index * HALF_BIT, half) for index, half in enumerate(manchester.halves_of(bits))]
    end = start + len(bits) * 2 * HALF_BIT
    first_edge = start + testpath.CLOCK_PERIOD / 2
    deck = (testpath.PINS + testpath.clock([(first_edge, end)])
            + testpath.tester(level_p, level_n, step, changes, initial=0.5)
            + settle.logic(vdd, first_edge + 1.7 * testpath.CLOCK_PERIOD) + f"""
.save v(clk) v(cmp_out) v(settle)
.control
set xtrtol=7
tran 10n {end + testpath.CLOCK_PERIOD:.10g} 0 2u
wrdata frame_pulses.txt v(clk) v(cmp_out)
wrdata frame_pulses_settle.txt v(settle)
.endc
""")
    spicerun.run("frame_pulses", deck, header)

    # LONGEST RUN OF EQUAL DECISIONS, AND PULSES
    folder = spicerun.folder()
    made = manchester.decisions_from_file(folder / "frame_pulses.txt", vdd, testpath.CLOCK_PERIOD / 2)
    print(f"sample = {SAMPLE}")
    print(f"det_step_mv = {step * 1e3:.4f}")
    print(f"longest_run = {manchester.longest_run([bit for _, bit in made])}")
    print(f"pulses = {settle.count_pulses(folder / 'frame_pulses_settle.txt', vdd, start, end)}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationFailed, manchester.Garbled, OSError) as error:
        print(f"frame_pulses: {error}", file=sys.stderr)
        sys.exit(1)
