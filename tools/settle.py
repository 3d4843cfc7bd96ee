"""The fast-settle logic beside the transistor chain: lw_settle in Icarus through d_cosim, and its pulses counted."""

import subprocess

import manchester
import spicerun

DELAY = 1e-9  # each bridge, d_cosim, and the edges of settle


def compile_settle():
    """rtl/lw_settle.sv built into an Icarus image in the run folder; returns the image's path."""
    image = spicerun.folder() / "lw_settle.vvp"
    source = spicerun.ROOT / "rtl" / "lw_settle.sv"
    built = subprocess.run(["iverilog", "-g2012", "-s", "lw_settle", "-o", str(image), str(source)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise spicerun.SimulationFailed(f"iverilog on lw_settle: {(built.stderr or built.stdout).strip()[:300]}")
    return image


def cosim(image, vdd, clock="clk", reset="reset", enable="settle_enable", decision="cmp_out", settle="settle"):
    """lw_settle between the named nodes: inputs read at half the supply, settle driven from 0 to vdd.

    The image is named from the run folder, where ngspice runs, because ngspice lowercases the model's strings.
    Icarus sees no edge in a reset that is low from time zero, so the reset must stay low across a rising and a
    falling clock edge, or the flops stay unknown and settle never rises.
    """
    logic = " ".join(f"settle_d_{pin}" for pin in ("clk", "rst_n", "enable", "cmp"))
    return f"""
asettle_in [{clock} {reset} {enable} {decision}] [{logic}] settle_in
asettle [{logic}] [settle_d_out] lw_settle
asettle_out [settle_d_out] [{settle}] settle_out
.model settle_in adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay={DELAY:g} fall_delay={DELAY:g})
.model lw_settle d_cosim(simulation="ivlng" sim_args=["{image.name}"] delay={DELAY:g})
.model settle_out dac_bridge(out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} t_rise={DELAY:g} t_fall={DELAY:g})
"""


def pulse_starts(times, levels, threshold, start, end):
    """Times at which the level rises through threshold, interpolated, for rises from start up to end.

    A pulse that is already high at start is not counted, and the window must lie within the samples.
    """
    if len(times) != len(levels) or len(times) < 2 or any(b < a for a, b in zip(times, times[1:])):
        raise manchester.Garbled("time and level differ in length, or time runs backwards")
    if not times[0] <= start < end <= times[-1]:
        raise manchester.Garbled(f"window {start:.6g} to {end:.6g} s lies outside {times[0]:.6g} to {times[-1]:.6g} s")
    found = []
    for index in range(1, len(times)):
        before, after = levels[index - 1], levels[index]
        if before < threshold <= after:
            edge = times[index - 1] + (times[index] - times[index - 1]) * (threshold - before) / (after - before)
            if start <= edge < end:
                found.append(edge)
    return found


def count_pulses(path, vdd, start, end):
    """Settle pulses that rise from start up to end, from a wrdata file of v(settle), read at half the supply."""
    rows = manchester.read_columns(path, 2)
    return len(pulse_starts([row[0] for row in rows], [row[1] for row in rows], vdd / 2, start, end))


def logic(vdd, release):
    """lw_settle beside the chain with its enable high, its reset released at release.

    Icarus sees no edge in a reset that is low from time zero, and its flops stay unknown, which the output
    bridge drives at half the supply. The reset therefore falls 1 ns in, which clears settle at once, and rises
    at release, after two clock edges.
    """
    return (f"Venable settle_enable 0 {vdd:.6g}\n"
            f"Vreset reset 0 PWL(0 {vdd:.6g} 1n {vdd:.6g} 1.001n 0 {release:.10g} 0 {release + DELAY:.10g} {vdd:.6g})\n"
            + cosim(compile_settle(), vdd))
