"""The datasheet's plots, drawn from the folder of one signoff run of the receiver's configuration."""

import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import manchester
import model
import model_params
import wake_frames
import wake_range

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.M)
VDD_TT = 1.8
SIZE = (6.4, 3.6)
DPI = 90


def figures(path):
    text = path.read_text()
    return {name: float(value) for name, value in FIGURE.findall(text)}


def columns(path, count):
    rows = manchester.read_columns(path, count)
    return [list(column) for column in zip(*rows)]


# AMPLIFIER RESPONSE AND NOISE
def response(run, out):
    fig, (gain_axes, noise_axes) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for corner in CORNERS:
        place = run / "spec" / "model_check" / corner
        frequency, gain = columns(place / "model_ac.txt", 2)
        gain_axes.semilogx(frequency, [20 * math.log10(value) for value in gain], color=COLOURS[corner], label=corner)
        frequency, density = columns(place / "model_noise.txt", 2)
        noise_axes.loglog(frequency, [value * 1e9 for value in density], color=COLOURS[corner], label=corner)
    gain_axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", title="detector output to comparator input")
    gain_axes.set_ylim(20, 45)
    noise_axes.set(xlabel="frequency (Hz)", ylabel="nV/sqrt(Hz)", title="noise at the amplifier input")
    noise_axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    noise_axes.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    for axes in (gain_axes, noise_axes):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "bba_response.png", dpi=DPI)
    plt.close(fig)


# WAKE FRAME AT 10 MV, TT
def wake(run, out):
    place = run / "spec" / "wake" / "tt_carrier_mv_10"
    time, detector, _, swing = columns(place / "frame_chain.txt", 4)
    clock_time, clock, _, output = columns(place / "frame.txt", 4)
    made = manchester.decisions(clock_time, clock, output, VDD_TT / 2, 5e-6)
    fig, axes = plt.subplots(3, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True)
    axes[0].plot([t * 1e6 for t in time], [v * 1e3 for v in detector], color="tab:green", lw=0.6)
    axes[0].set_ylabel("det_p - det_n (mV)")
    axes[1].plot([t * 1e6 for t in time], [v * 1e3 for v in swing], color="tab:blue", lw=0.6)
    axes[1].axhline(0, color="grey", lw=0.5)
    axes[1].set_ylabel("out_p - out_n (mV)")
    axes[2].step([edge * 1e6 for edge, _ in made], [bit for _, bit in made], where="post", color="black", lw=0.8)
    axes[2].set(ylabel="decision", xlabel="time (us)", yticks=[0, 1])
    axes[0].set_title("wake frame 0 0 1 0 1 1 at 10 mV, tt")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "wake_10mv.png", dpi=DPI)
    plt.close(fig)


# THRESHOLD OF THE MISMATCH RUN
def threshold(run, out):
    trips = []
    for log in sorted((run / "spec" / "threshold").glob("tt_sample_*/command.log")):
        found = figures(log)
        if "trip_mv" not in found:
            raise SystemExit(f"{log}: no trip_mv")
        trips.append(found["trip_mv"])
    if len(trips) < 2:
        raise SystemExit("fewer than two threshold samples")
    mean = sum(trips) / len(trips)
    sigma = math.sqrt(sum((t - mean) ** 2 for t in trips) / (len(trips) - 1))
    fig, axes = plt.subplots(figsize=SIZE)
    axes.hist([t * 1e3 for t in trips], bins=12, color="tab:blue", edgecolor="black")
    for index, bound in enumerate((mean - 3 * sigma, mean + 3 * sigma)):
        axes.axvline(bound * 1e3, color="tab:red", ls="--", lw=1, label="mean and 3 sigma" if index == 0 else None)
    axes.legend(fontsize=8)
    axes.set(xlabel="trip threshold at the amplifier input (uV)", ylabel="samples",
             title=f"{len(trips)} mismatch samples at tt, mean {mean * 1e3:.1f} uV, sigma {sigma * 1e3:.1f} uV")
    fig.tight_layout()
    fig.savefig(out / "threshold_histogram.png", dpi=DPI)
    plt.close(fig)


# MISSED WAKES ON THE MODEL AGAINST THE CARRIER
PLOT_FRAMES = 2000
AMPLITUDES_MV = [8 + k for k in range(13)]
OFFSETS_MV = (0.0, 0.4, -0.4)


def miss_rate(run, out, scratch):
    parameters = figures(run / "spec" / "model_link" / "tt" / "command.log")
    settings = {name: parameters[name] for name in wake_frames.PARAMETERS}
    curves = {}
    for offset in OFFSETS_MV:
        rates = []
        for amplitude in AMPLITUDES_MV:
            step = model_params.detector_law(amplitude, settings["n"], settings["ut_mv"])
            made = model.run(wake_frames.stream(PLOT_FRAMES, amplitude),
                             {**settings, "mean_mv": step / 2, "offset_mv": offset, "seed": 1},
                             "verilator", "decisions", scratch, "plot")
            rates.append(wake_frames.missed_frames(made, PLOT_FRAMES, wake_frames.middle) / PLOT_FRAMES)
        curves[offset] = rates
    fig, axes = plt.subplots(figsize=SIZE)
    floor = 0.5 / PLOT_FRAMES
    for offset, rates in curves.items():
        axes.semilogy(AMPLITUDES_MV, [max(rate, floor) for rate in rates], marker="o",
                      label=f"offset {offset:+.1f} mV at the amplifier input")
    axes.axhline(1e-3, color="grey", ls="--", lw=1)
    axes.set(xlabel="peak carrier (mV)", ylabel="missed wakes",
             title=f"model at tt, {PLOT_FRAMES} frames a point, middle decision of each half-bit")
    axes.set_ylim(floor / 2, 1.5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "miss_rate.png", dpi=DPI)
    plt.close(fig)
    return curves


# WAKE RANGE
def wake_errors(sweep, out):
    """Bit errors of the wake bench against the carrier, from make wake-range; a run with no figure is drawn at the top."""
    runs = wake_range.parse(sweep.read_text())
    fig, axes = plt.subplots(figsize=SIZE)
    top = 13
    for corner in CORNERS:
        points = sorted((mv, errors) for bench, where, mv, errors in runs if bench == "wake" and where == corner)
        if not points:
            continue
        axes.plot([mv for mv, _ in points], [top if errors is None else errors for _, errors in points], "o-",
                  color=COLOURS[corner], label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("peak carrier at rfp - rfn (mV)")
    axes.set_ylabel("bit errors in the frame")
    axes.set_ylim(-0.5, top + 0.5)
    axes.axhline(top, color="grey", linewidth=0.5)
    axes.text(5, top - 0.8, "no decisions read", fontsize=7, color="grey")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "wake_range.png", dpi=DPI)
    plt.close(fig)


def main():
    run = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lugwake")
    out = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else "doc")
    sweep = pathlib.Path(sys.argv[3] if len(sys.argv) > 3 else "build/sweeps/wake-range.txt")
    if sweep.exists():
        wake_errors(sweep, out)
    else:
        print(f"{sweep}: no wake-range sweep, so doc/wake_range.png is left as it is", file=sys.stderr)
    response(run, out)
    wake(run, out)
    threshold(run, out)
    scratch = run / "plots"
    scratch.mkdir(exist_ok=True)
    for offset, rates in miss_rate(run, out, scratch).items():
        print(f"offset {offset:+.1f} mV: " + " ".join(f"{a}:{r:.4g}" for a, r in zip(AMPLITUDES_MV, rates)))


if __name__ == "__main__":
    main()
