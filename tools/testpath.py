"""The receiver in test mode, driven on tp alone with the detector's step, with the comparator clocked in windows."""

import manchester
import receiver
import spicerun

HALF_BIT = 50e-6
CLOCK_PERIOD = receiver.CLOCK_PERIOD
EDGE = receiver.EDGE
CLOCK_EDGE = 2e-9
LEAD = 1e-3  # quiet time before the first carrier change
READ_BEFORE = 0.5e-6  # out_p - out_n is read this long before the decision's clock edge

PINS = """
Vsupply vdd 0 {vdd}
xafe vdd 0 rfp rfn tp tn tmode clk settle cmp_out lw_afe
xlink 0 rfp rfn rf_link
Vmode mode 0 {vdd}
Rmode mode tmode 10k
Rclock clock clk 1k
Rtp tester_p tp 1k
Rtn tester_n tn 1k
.option method=gear
"""


def clock(windows):
    """A clock that runs only inside the (first rising edge, end) windows, with the comparator's step guide.

    A clock held low between the windows makes no decisions, which saves the regeneration's time points over
    the long quiet stretches, and gives the fast-settle logic nothing to count there.
    """
    clock_points, guide_points = ["0 0"], ["0 0"]
    steps = spicerun.GUIDE_STEPS[1:]
    last = 0.0
    for first, end in windows:
        if first <= last + CLOCK_EDGE:
            raise ValueError("clock windows must be in order and apart")
        edge = first
        while edge < end:
            fall = edge + CLOCK_PERIOD / 2
            clock_points += [f"{edge:.10g} 0", f"{edge + CLOCK_EDGE:.10g} {{vdd}}",
                             f"{fall:.10g} {{vdd}}", f"{fall + CLOCK_EDGE:.10g} 0"]
            guide_points += [f"{edge + step:.10g} 0" for step in steps]
            edge += CLOCK_PERIOD
        last = edge
    return (f"Vclock clock 0 PWL({' '.join(clock_points)})\n"
            f"Vguide guide 0 PWL({' '.join(guide_points)})\n")


def tester(level_p, level_n, step, changes, initial=0):
    """tp at level_p plus step while the carrier is on, from (time, on) changes; tn held at level_n.

    tp starts at `initial` times the step, where the operating point is taken.
    """
    points, on = [f"0 {level_p + initial * step:.9g}"], initial
    for time, new in changes:
        if new != on:
            points += [f"{time:.10g} {level_p + on * step:.9g}", f"{time + EDGE:.10g} {level_p + new * step:.9g}"]
            on = new
    return f"Vtp tester_p 0 PWL({' '.join(points)})\nVtn tester_n 0 {level_n:.9g}\n"


def frame_changes(bits, start):
    """(time, on) for each half-bit of the Manchester bits from start."""
    return [(start + index * HALF_BIT, half) for index, half in enumerate(manchester.halves_of(bits))]


def detector(carrier, prefix):
    """The detector's idle levels and its step at this peak carrier, through the wake bench's link."""
    levels = receiver.detector(carrier, prefix)
    return levels["det_p_off"], levels["det_n_off"], levels["step"]


def middle_levels(times, values, start, count):
    """The value read before the middle decision of each of count half-bits from start.

    The clock's rising edges fall 5 us into each period of a half-bit that starts on a period boundary,
    so the third of its five decisions is taken 25 us into the half-bit.
    """
    at = [start + index * HALF_BIT + 2.5 * CLOCK_PERIOD - READ_BEFORE for index in range(count)]
    return [manchester.level_at(times, values, time) for time in at]


def hold_margins(levels, halves):
    """Signed margins of the second of each pair of equal half-bits: positive when on the side that they were sent."""
    if len(levels) != len(halves):
        raise manchester.Garbled(f"{len(levels)} levels for {len(halves)} half-bits")
    return [levels[index] * (1 if halves[index] else -1)
            for index in range(1, len(halves)) if halves[index] == halves[index - 1]]
