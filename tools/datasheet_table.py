"""Writes the datasheet's table of characteristics from one signoff run's spec/values.csv."""

import csv
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "lugwake.toml"
BEGIN = "<!-- characteristics: written by tools/datasheet_table.py from the spec/values.csv of the run that the text names -->"
END = "<!-- end of characteristics -->"

# Where each bench's figure comes from. lw_bba is simulated from its extracted layout wherever it is present.
SOURCE = {
    "wake": "schematic, lw_bba extracted, lw_settle RTL",
    "bba_ac": "schematic, lw_bba extracted",
    "bba_loop": "schematic, lw_bba extracted",
    "bba_noise": "schematic, lw_bba extracted",
    "threshold": "schematic, lw_bba extracted",
    "power": "schematic, lw_bba extracted",
    "powerup": "schematic, lw_bba extracted",
    "startup": "schematic",
    "det": "schematic",
    "cmp_hold": "schematic",
    "model_check": "model against schematic, lw_bba extracted",
    "model_link": "model",
    "tester": "schematic, lw_bba extracted, lw_ctrl RTL",
    "controller_tb": "lw_ctrl RTL with the model",
    "controller_flow": "lw_ctrl routed on sky130_fd_sc_hd",
    "swing": "schematic, lw_bba extracted",
    "overload": "schematic, lw_bba extracted, lw_settle RTL",
    "steady": "schematic, lw_bba extracted, lw_settle RTL",
    "frame_pulses": "schematic, lw_bba extracted, lw_settle RTL",
    "settle_tb": "lw_settle RTL with the model",
    "settle_flow": "lw_settle routed on sky130_fd_sc_hd",
}


def rows():
    """Rows of the configuration and its included limits, in their order."""
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits.get("spec", []) + config.get("spec", [])


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def number(value):
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def table(values):
    lines = ["| Characteristic | Min | Typ (tt) | Max | Limit | Unit | Status | Run | From |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows():
        found = values.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        if bench not in SOURCE:
            raise SystemExit(f"no source listed for bench {bench}")
        if found:
            numbers = [value for _, value in found]
            typical = [value for where, value in found if re.match(r"tt\b", where) and "sample" not in where]
            low, high = number(min(numbers)), number(max(numbers))
            typ = number(typical[0]) if len(typical) == 1 else ""
            inside = all(row.get("min", -math.inf) <= value <= row.get("max", math.inf) for value in numbers)
            status = "met" if inside else "missed"
        else:
            low = high = typ = ""
            status = "not measured"
        run = f"{bench}" + (f", {row['samples']} samples" if "samples" in row else "")
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {row['about']} | {low} | {typ} | {high} | {limit(row)} | {row.get('unit', '')} | {status} | {run} "
                     f"| {SOURCE[bench]} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: datasheet_table.py RUN FILE...")
    run = pathlib.Path(sys.argv[1])
    values = {}
    with open(run / "spec" / "values.csv") as stream:
        for record in csv.DictReader(stream):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    written = table(values)
    for sheet in map(pathlib.Path, sys.argv[2:]):
        text = sheet.read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            raise SystemExit(f"{sheet} must hold the table's markers once each")
        head, rest = text.split(BEGIN)
        _, tail = rest.split(END)
        sheet.write_text(f"{head}{BEGIN}\n{written}\n{END}{tail}")


if __name__ == "__main__":
    main()
