"""Reads the wake-range sweep's result lines: one line a run, as signoff sim prints them."""

import re

import manchester

LINE = re.compile(r"^(wake|overload) (\w+) carrier_mv=([0-9.]+): (.*)$")
ERRORS = re.compile(r"\bbit_errors=([0-9]+)\b")


def parse(text):
    """(bench, corner, carrier_mv, bit_errors) for every line; bit_errors is None for a run that gave none."""
    runs = []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise manchester.Garbled(f"not a wake-range line: {line[:80]}")
        errors = ERRORS.search(match.group(4))
        runs.append((match.group(1), match.group(2), float(match.group(3)), int(errors.group(1)) if errors else None))
    if not runs:
        raise manchester.Garbled("no wake-range lines")
    return runs


def decoding_range(runs, bench, corner):
    """Lowest and highest carrier from which every run of the bench at the corner, up to the other, decoded."""
    points = sorted((mv, errors) for name, where, mv, errors in runs if name == bench and where == corner)
    good = [mv for mv, errors in points if errors == 0]
    if not good:
        return None
    low = high = good[0]
    for mv, errors in points:
        if mv < low:
            continue
        if errors != 0:
            break
        high = mv
    return low, high
