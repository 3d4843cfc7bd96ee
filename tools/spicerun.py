"""ngspice runs for the command benches, on the netlist and corner that signoff hands over."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
FAULTS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|could not find|undefined parameter|measure .* failed", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)


class SimulationFailed(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationFailed(f"{name} is not set; this script runs as a signoff command bench")
    return value


def folder():
    return pathlib.Path(environment("SIGNOFF_DIR"))


def parameter(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise SimulationFailed(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def preamble():
    """Models, corner and cells, then the hand-written levels above the leaf cells."""
    lines = [f'.include "{environment("SIGNOFF_HEADER")}"', f'.include "{environment("SIGNOFF_NETLIST")}"']
    lines += [f'.include "{ROOT / path}"' for path in ("spice/lw_afe.spice", "benches/rf_link.sp")]
    return "\n".join(lines)


def run(name, body):
    """Write NAME.sp in the run folder, run it in batch mode, and return its figures as a dict."""
    place = folder()
    deck = place / f"{name}.sp"
    deck.write_text(f"* {name}\n{preamble()}\n{body}\n.end\n")
    log = place / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (fault := FAULTS.search(text)):
        where = fault.group(0).strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationFailed(f"{deck}: {where}; see {log}")
    return {key.lower(): float(value) for key, value in FIGURE.findall(text)}


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationFailed(f"the run printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def guide(first_edge, period):
    """A source whose breakpoints hold the time step under the comparator's regeneration time after each rising edge.

    Longer steps damp the latch's unstable mode or let trapezoidal integration ring it into the wrong decision.
    """
    times = [k * 0.1e-9 for k in range(81)] + [8e-9 + k * 0.2e-9 for k in range(1, 61)] + [period]
    points = " ".join(f"{time:.4g} 0" for time in times)
    return f"Vguide guide 0 pwl({points}) td={first_edge:.9g} r=0\n"
