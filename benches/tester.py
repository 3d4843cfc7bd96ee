"""Tester bench: lw_ctrl in Icarus beside the transistor chain counts the decisions on the tester's square."""

import math
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import manchester
import spicerun
import threshold

AMPLITUDE = 0.17e-3  # four times the trip's sigma in the mismatch run at tt
CLOCKS = 200
SYNCHRONISER = 2
RELEASE = 10e-6
DELAY = 1e-9  # bridges and d_cosim, far from the mid-period sample of cmp
OUTPUTS = [f"count{index}" for index in range(7, -1, -1)] + ["done"]

# Each square edge falls 8 us before a rising clock edge, so that every counted decision sees the amplifier
# past its crossing (f_H is about 25 kHz at tt) and none sits on the edge itself.
FIRST_EDGE = threshold.LEAD + 8e-6
PHASE_RISE = FIRST_EDGE + threshold.CLOCK_PERIOD / 2
DONE_EDGE = PHASE_RISE + threshold.CLOCK_PERIOD / 2 + (SYNCHRONISER + CLOCKS) * threshold.CLOCK_PERIOD
END = DONE_EDGE + threshold.CLOCK_PERIOD / 2
HALVES = math.ceil((END - threshold.LEAD) / (threshold.SQUARE_PERIOD / 2))

CLOCK = (f"Vclock clock 0 PULSE(0 {{vdd}} {FIRST_EDGE:.9g} 2n 2n "
         f"{threshold.CLOCK_PERIOD / 2 - 2e-9:.9g} {threshold.CLOCK_PERIOD:.9g})\n"
         + spicerun.guide(FIRST_EDGE, threshold.CLOCK_PERIOD))


def square(level, amplitude, halves):
    """PWL pair for tp and tn: level until the lead, then halves of a square of differential amplitude, first half positive."""
    pins = []
    for sign in (1, -1):
        points, value = [f"0 {level:.9g}"], level
        for index in range(halves):
            start = threshold.LEAD + index * threshold.SQUARE_PERIOD / 2
            new = level + sign * (amplitude / 2 if index % 2 == 0 else -amplitude / 2)
            points += [f"{start:.9g} {value:.9g}", f"{start + threshold.EDGE:.9g} {new:.9g}"]
            value = new
        pins.append("PWL(" + " ".join(points) + ")")
    return f"Vtp tester_p 0 {pins[0]}\nVtn tester_n 0 {pins[1]}\n"


def controller(vvp, vdd):
    """lw_ctrl in Icarus beside the chain, with its inputs and outputs bridged at half the supply.

    The image is named from the run folder, where ngspice runs, because ngspice lowercases the model's strings.
    """
    digital = " ".join(f"d_{name}" for name in OUTPUTS)
    analog = " ".join(OUTPUTS)
    return f"""
Vreset reset 0 PWL(0 0 {RELEASE:.9g} 0 {RELEASE + threshold.EDGE:.9g} {vdd:.6g})
Vphase phase 0 PWL(0 0 {PHASE_RISE:.9g} 0 {PHASE_RISE + threshold.EDGE:.9g} {vdd:.6g})
asense [clk reset tmode phase cmp_out] [d_clk d_rst_n d_tmode d_phase d_cmp] to_logic
actrl [d_clk d_rst_n d_tmode d_phase d_cmp] [{digital}] lw_ctrl
aread [{digital}] [{analog}] to_volts
.model to_logic adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay={DELAY:g} fall_delay={DELAY:g})
.model lw_ctrl d_cosim(simulation="ivlng" sim_args=["{vvp.name}"] delay={DELAY:g})
.model to_volts dac_bridge(out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} t_rise={DELAY:g} t_fall={DELAY:g})
"""


def readout():
    """Control lines that echo every bridged output's last value as NAME_v."""
    lines = ["let last = length(time) - 1"]
    for name in OUTPUTS:
        lines += [f"let final = v({name})[last]", f'echo "{name}_v = $&final"']
    return "\n".join(lines)


def outputs(figures, vdd):
    """count and done from the last output levels; a level away from both rails is an unknown bit."""
    bits = []
    for name in OUTPUTS:
        level = figures.get(f"{name}_v")
        if level is None:
            raise manchester.Garbled(f"no level for {name}")
        if abs(level) < 0.1 * vdd:
            bits.append(0)
        elif abs(level - vdd) < 0.1 * vdd:
            bits.append(1)
        else:
            raise manchester.Garbled(f"{name} ends at {level:.4g} V, neither 0 nor 1")
    count = sum(bit << index for index, bit in enumerate(reversed(bits[:-1])))
    return count, bits[-1]


def counted(made):
    """Comparator ones over the decisions that the controller counts, from the phase edge's third clock on."""
    after = [bit for edge, bit in made if edge > PHASE_RISE][SYNCHRONISER:SYNCHRONISER + CLOCKS]
    if len(after) != CLOCKS:
        raise manchester.Garbled(f"{len(after)} decisions after the phase edge, not {CLOCKS}")
    return sum(after)


def compile_controller():
    source = spicerun.ROOT / "rtl" / "lw_ctrl.sv"
    vvp = spicerun.folder() / "lw_ctrl.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(source)], capture_output=True, text=True)
    if built.returncode != 0:
        raise spicerun.SimulationFailed(f"iverilog: {(built.stderr or built.stdout).strip()[:300]}")
    return vvp


def main():
    vdd = spicerun.parameter("vdd")
    vvp = compile_controller()

    # DETECTOR DC LEVEL, AS IN THE THRESHOLD BENCH
    idle = spicerun.run("tester_level", threshold.PINS + threshold.CLOCK + "Vtp tester_p 0 0.4\nVtn tester_n 0 0.4\n" + """
.control
op
let level = (v(xafe.det_p) + v(xafe.det_n)) / 2
echo "det_level = $&level"
.endc
""")
    level, = spicerun.need(idle, "det_level")

    # CONTROLLER COUNT OVER TWO SQUARE PERIODS
    # XSPICE drops trtol to 1 whenever an A device is present. xtrtol restores the default of 7 that the
    # threshold bench runs with, since the bridges load no analog node.
    names = " ".join(f"v({name})" for name in OUTPUTS)
    figures = spicerun.run("tester", threshold.PINS + CLOCK + square(level, AMPLITUDE, HALVES)
                           + controller(vvp, vdd) + f"""
.save v(clk) v(cmp_out) {names}
.control
set xtrtol=7
tran 10n {END:.9g} 0 200n
wrdata tester.txt v(clk) v(cmp_out)
{readout()}
.endc
""")
    count, done = outputs(figures, vdd)
    made = manchester.decisions_from_file(spicerun.folder() / "tester.txt", vdd, threshold.CLOCK_PERIOD / 2)
    print(f"det_level_v = {level:.5f}")
    print(f"comparator_ones = {counted(made)}")
    print(f"count = {count}")
    print(f"done = {done}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationFailed, manchester.Garbled, OSError) as error:
        print(f"tester: {error}", file=sys.stderr)
        sys.exit(1)
