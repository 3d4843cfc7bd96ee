"""Logic bench: rtl/NAME_tb.sv around rtl/NAME.sv and the chain model, in Icarus and in Verilator (lw_ctrl here)."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
OFFSETS_MV = (0.3, -0.3)
SEED = 1
FIGURES = ("checks", "failures", "unknown_after_reset")
LINE = re.compile(r"^(\w+) = (.*)$", re.M)
FAIL = re.compile(r"^FAIL ", re.M)


class BenchFailed(RuntimeError):
    pass


def read_run(text):
    """Checks, failures and unknown_after_reset from one run's output, each printed exactly once."""
    figures = {}
    for name, value in LINE.findall(text):
        if name not in FIGURES:
            continue
        if name in figures:
            raise BenchFailed(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchFailed(f"{name} = {value} is not a count")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchFailed(f"the run printed no {', '.join(missing)}")
    if figures["checks"] == 0:
        raise BenchFailed("the run made no checks")
    listed = len(FAIL.findall(text))
    if listed != figures["failures"]:
        raise BenchFailed(f"failures = {figures['failures']}, but {listed} FAIL lines")
    return figures


def sources(design):
    model = sorted(path for path in (ROOT / "model").glob("lw_*.sv") if not path.stem.endswith("_tb"))
    if ROOT / "model" / "lw_model.sv" not in model:
        raise BenchFailed("model/lw_model.sv is missing")
    rtl = [ROOT / "rtl" / f"{design}.sv", ROOT / "rtl" / f"{design}_tb.sv", ROOT / "rtl" / "lw_chain_bench.sv"]
    return [str(path) for path in rtl + model]


def command(arguments, log, **options):
    with open(log, "w") as stream:
        done = subprocess.run(arguments, stdout=stream, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        raise BenchFailed(f"{arguments[0]} ended with exit code {done.returncode}; see {log}")
    return log.read_text(errors="replace")


# BUILDS
def build_icarus(place, design):
    top = f"{design}_tb"
    image = place / f"{top}.vvp"
    command(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + sources(design), place / "iverilog.log")
    return ["vvp", "-n", str(image)]


def build_verilator(place, design):
    # OBJCACHE is cleared so that no compiler cache outside the run folder is used.
    environment = dict(os.environ, OBJCACHE="")
    top = f"{design}_tb"
    folder = place / "verilator"
    command(["verilator", "--binary", "--timing", "-Wall", "--quiet-stats", "--build-jobs", "2",
             "--top-module", top, "-Mdir", str(folder), "-o", top, "-CFLAGS", "-ffp-contract=off"] + sources(design),
            place / "verilator.log", env=environment)
    return [str(folder / top)]


def main(design):
    place = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not place.is_dir():
        raise BenchFailed("SIGNOFF_DIR is not set; this script runs as a signoff command bench")

    builds = {"icarus": build_icarus(place, design), "verilator": build_verilator(place, design)}

    # RUNS, ONE PER OFFSET SIGN
    results = {}
    for simulator, image in builds.items():
        for offset_mv in OFFSETS_MV:
            log = place / f"{simulator}_offset_{offset_mv:+.1f}.log"
            text = command(image + [f"+offset_mv={offset_mv}", f"+seed={SEED}"], log, cwd=place)
            results[simulator, offset_mv] = read_run(text)

    for offset_mv in OFFSETS_MV:
        counts = {simulator: results[simulator, offset_mv]["checks"] for simulator in builds}
        if len(set(counts.values())) != 1:
            raise BenchFailed(f"the simulators made different numbers of checks at {offset_mv} mV: {counts}")

    # FIGURES
    total = 0
    for simulator in builds:
        failures = sum(results[simulator, offset_mv]["failures"] for offset_mv in OFFSETS_MV)
        print(f"failures_{simulator} = {failures}")
        total += failures
    print(f"failures = {total}")
    unknowns = sum(results["icarus", offset_mv]["unknown_after_reset"] for offset_mv in OFFSETS_MV)
    print(f"unknown_after_reset = {unknowns}")


def bench(design):
    try:
        main(design)
    except (BenchFailed, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    bench("lw_ctrl")
