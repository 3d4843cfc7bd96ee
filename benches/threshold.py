"""Threshold bench: the tester's 1 kHz square on tp/tn, bisected to the trip amplitude of one sample."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import manchester
import receiver
import search
import spicerun
import testpath

SQUARE_PERIOD = 1e-3
CLOCK_PERIOD = 10e-6
LEAD = 20e-6
EDGE = 100e-9
SETTLE = 4
WINDOW = 2
WARM = 1
FIRST_SPAN = 0.075e-3
SPAN = 0.6e-3
RESOLUTION = 0.6e-3 / 64

# The tester holds the fast-settle logic's enable low, which leaves its pin low.
AFE = "xafe vdd 0 rfp rfn tp tn tmode clk settle cmp_out lw_afe\n"
PINS = testpath.PINS.replace(AFE, AFE + receiver.HOLD)

# The comparator is clocked only from WARM periods before the window: its decisions before then are not read,
# each costs hundreds of time points of regeneration, and the kick of a clock edge on the amplifier's
# outputs settles within about a microsecond, far inside a period.
FIRST_EDGE = LEAD + (SETTLE - WARM) * CLOCK_PERIOD + CLOCK_PERIOD / 2
CLOCK = (f"Vclock clock 0 PULSE(0 {{vdd}} {FIRST_EDGE:.9g} 2n 2n {CLOCK_PERIOD / 2 - 2e-9:.9g} {CLOCK_PERIOD:.9g})\n"
         + spicerun.guide(FIRST_EDGE, CLOCK_PERIOD))


# The pins' level and the square's amplitude are sources that each probe alters in one ngspice session.
PROBE = f"""
Vlevel level 0 dc 0.4
Vamplitude amplitude 0 dc 0
Vsquare square 0 PWL(0 0 {LEAD:.9g} 0 {LEAD + EDGE:.9g} 1)
Btp tester_p 0 V = v(level) + v(amplitude) * v(square) / 2
Btn tester_n 0 V = v(level) - v(amplitude) * v(square) / 2
.save v(clk) v(cmp_out) v(xafe.det_p) v(xafe.det_n)
"""
END = FIRST_EDGE + (WARM + WINDOW - 1) * CLOCK_PERIOD + CLOCK_PERIOD / 2 + 1e-6


def ones(session, amplitude, vdd):
    """Comparator ones among the WINDOW decisions after the WARM ones, for a square of this differential amplitude."""
    session.command(f"alter @vamplitude[dc] = {amplitude:.9g}")
    session.command(f"tran 10n {END:.9g} 0 200n")
    made = manchester.decisions(session.vector("time"), session.vector("clk"), session.vector("cmp_out"),
                                vdd / 2, CLOCK_PERIOD / 2)
    session.command("destroy all")
    chosen = [bit for edge, bit in made if edge > LEAD][WARM:WARM + WINDOW]
    if len(chosen) != WINDOW:
        raise manchester.Garbled(f"{len(chosen)} decisions at {amplitude:.4g} V, not {WINDOW}")
    return sum(chosen)


def sign_at_rest(ones_at, window, resolution):
    """+1 when the decisions with no input are all 0, -1 when they are all 1.

    Decisions that split with no input put the trip within a cell of zero, which one cell of square either
    way must then decide (0 is returned); anything else fails.
    """
    resting = ones_at(0.0)
    if resting == 0:
        return 1
    if resting == window:
        return -1
    if ones_at(resolution) == window and ones_at(-resolution) == 0:
        return 0
    raise manchester.Garbled(f"with no input the comparator gave {resting} ones in {window}, "
                             "and one cell either way did not decide them")


def main():
    vdd = spicerun.parameter("vdd")
    session = spicerun.Session("threshold", PINS + CLOCK + PROBE)

    # DETECTOR DC LEVEL, AT WHICH THE TESTER HOLDS ITS PINS
    session.command("op")
    level = (session.vector("xafe.det_p")[0] + session.vector("xafe.det_n")[0]) / 2
    session.command(f"alter @vlevel[dc] = {level:.9g}")
    session.command("destroy all")

    # SIGN OF THE THRESHOLD, FROM THE DECISIONS WITH NO INPUT
    # Each probe reads WINDOW decisions from SETTLE clocks after the square's first edge, so that the
    # amplifier has settled and the input capacitors have not yet drooped.
    sign = sign_at_rest(lambda amplitude: ones(session, amplitude, vdd), WINDOW, RESOLUTION)
    if sign == 0:
        print(f"det_level_v = {level:.5f}")
        print("probes = 3")
        print("trip_mv = 0.00000")
        return
    seen = {0.0: False}

    def flipped(amplitude):
        if amplitude not in seen:
            count = ones(session, sign * amplitude, vdd)
            seen[amplitude] = (count > WINDOW / 2) == (sign > 0)
        return seen[amplitude]

    # BISECTION ON THE SQUARE'S AMPLITUDE
    # The range starts at FIRST_SPAN and doubles up to SPAN until the probe flips, then halves to RESOLUTION.
    # FIRST_SPAN is eight cells, just under twice the trip's sigma, so most samples need one widening probe.
    trip = search.boundary(flipped, 0.0, FIRST_SPAN, SPAN, RESOLUTION)
    print(f"det_level_v = {level:.5f}")
    print(f"probes = {len(seen)}")
    print(f"trip_mv = {sign * trip * 1e3:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationFailed, manchester.Garbled, search.NoBoundary, OSError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)
