"""Logic flow: the stock ORFS flow on one block for sky130hd (lw_ctrl unless named), then each corner timed on its own."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
NUM_CORES = 2

VIOLATION = re.compile(r"violation type: \S.*")
DETAIL = re.compile(r"\t(srcs: .*|comment: .*|bbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+)")
ROUTED = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.M)
SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)
NUMBER = re.compile(r"-?\d+(\.\d+)?")


class FlowFailed(RuntimeError):
    pass


# REPORT READERS
def route_violations(report, log):
    """Violations in detailed routing's DRC report, which must agree with the router's last count in its log."""
    count = 0
    for number, line in enumerate(report.splitlines(), 1):
        if VIOLATION.fullmatch(line):
            count += 1
        elif not (count and DETAIL.fullmatch(line)):
            raise FlowFailed(f"DRC report line {number} is not a violation: {line!r}")
    counts = ROUTED.findall(log)
    if not counts:
        raise FlowFailed("the routing log gives no number of violations")
    if int(counts[-1]) != count:
        raise FlowFailed(f"the DRC report lists {count} violations, the routing log {counts[-1]}")
    return count


def corner_slacks(text):
    """Setup and hold worst slack, in ns, from one corner's report_worst_slack -max and -min."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowFailed(f"worst slack {kind} is printed twice")
        if not NUMBER.fullmatch(value):
            raise FlowFailed(f"worst slack {kind} is {value}, not a number")
        found[kind] = float(value)
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise FlowFailed(f"no worst slack {' or '.join(missing)}")
    return found["max"], found["min"]


def worst_slacks(corners):
    """Worst setup and worst hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise FlowFailed("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def read(path):
    if not path.is_file():
        raise FlowFailed(f"{path} is missing")
    return path.read_text(errors="replace")


# TOOLS
def run(arguments, log, **options):
    with open(log, "w") as stream:
        done = subprocess.run(arguments, stdout=stream, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        raise FlowFailed(f"{arguments[0]} ended with exit code {done.returncode}; see {log}")
    return read(log)


def make(arguments, design, work, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowFailed("FLOW_HOME is not set")
    return run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / design / 'config.mk'}", f"WORK_HOME={work}",
                f"NUM_CORES={NUM_CORES}"] + arguments, log)


def liberty(corner, design, work, place):
    """The corner's Liberty files, as the flow's configuration gives them."""
    name = f"{corner.upper()}_LIB_FILES"
    text = make([f"print-{name}"], design, work, place / f"print_{corner}.log")
    found = re.search(rf"^{name}: (.+)$", text, re.M)
    if not found:
        raise FlowFailed(f"the configuration gives no {name}")
    files = found.group(1).split()
    for path in files:
        if not pathlib.Path(path).is_file():
            raise FlowFailed(f"{path} is missing")
    return files


def time_corner(corner, design, results, work, place):
    """One OpenROAD session on the routed block with this corner's Liberty alone and the extracted SPEF."""
    lines = [f"read_liberty {path}" for path in liberty(corner, design, work, place)]
    lines += [f"read_db {results / '6_final.odb'}", f"read_sdc {FLOW / design / 'constraint.sdc'}",
              f"read_spef {results / '6_final.spef'}",
              "set_propagated_clock [all_clocks]",
              "report_worst_slack -max -digits 4", "report_worst_slack -min -digits 4",
              "report_checks -path_delay max", "report_checks -path_delay min"]
    script = place / f"sta_{corner}.tcl"
    script.write_text("\n".join(lines) + "\n")
    log = place / f"sta_{corner}.log"
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log)
    if fault := re.search(r"^(\[ERROR.*|Error.*)$", text, re.M):
        raise FlowFailed(f"{log}: {fault.group(1)}")
    return corner_slacks(text)


def main(design):
    if not (FLOW / design / "config.mk").is_file():
        raise FlowFailed(f"flow/{design}/config.mk is missing")
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowFailed("SIGNOFF_DIR is not set; this script runs as a signoff command bench")
    place = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = place / "orfs"
    shutil.rmtree(work, ignore_errors=True)

    # STOCK FLOW
    make(["finish"], design, work, place / "flow.log")
    reports = work / "reports" / "sky130hd" / design / "base"
    results = work / "results" / "sky130hd" / design / "base"
    logs = work / "logs" / "sky130hd" / design / "base"
    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))

    # SIGN-OFF TIMING, ONE CORNER PER SESSION
    corners = {corner: time_corner(corner, design, results, work, place) for corner in CORNERS}
    setup, hold = worst_slacks(corners)

    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) > 2:
            raise FlowFailed("usage: controller_flow.py [DESIGN]")
        main(sys.argv[1] if len(sys.argv) == 2 else "lw_ctrl")
    except (FlowFailed, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
