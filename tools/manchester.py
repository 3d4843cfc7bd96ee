"""Comparator decisions from a transient, and the Manchester reading of the wake frame."""

import math

PATTERN = (1, 0, 1, 1)
PREAMBLE_TAIL = (0, 0)
HALF_BITS = {1: (1, 0), 0: (0, 1)}


class Garbled(ValueError):
    """The waveform or the decisions cannot be read as a frame."""


def read_columns(path, count):
    """Rows of floats from a wrdata file; every row must hold exactly count finite numbers."""
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise Garbled(f"{path}:{number}: not numbers: {line.strip()[:60]}") from None
            if len(values) != count or not all(map(math.isfinite, values)):
                raise Garbled(f"{path}:{number}: expected {count} finite numbers, found {len(values)}")
            rows.append(values)
    if len(rows) < 2:
        raise Garbled(f"{path}: fewer than two rows")
    return rows


def level_at(times, values, at):
    """Linear interpolation of a sampled waveform at one time."""
    if not times[0] <= at <= times[-1]:
        raise Garbled(f"no sample at {at:.6g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (at - times[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def decisions(times, clock, output, threshold, hold):
    """(edge time, 0 or 1) for every rising clock edge, reading the output hold seconds after it."""
    if not (len(times) == len(clock) == len(output)) or any(b < a for a, b in zip(times, times[1:])):
        raise Garbled("time, clock and output differ in length, or time runs backwards")
    found = []
    for index in range(1, len(times)):
        if clock[index - 1] < threshold <= clock[index]:
            rise = clock[index] - clock[index - 1]
            edge = times[index - 1] + (times[index] - times[index - 1]) * (threshold - clock[index - 1]) / rise
            if edge + hold <= times[-1]:
                found.append((edge, int(level_at(times, output, edge + hold) > threshold)))
    return found


def decisions_from_file(path, vdd, hold):
    """decisions() from a wrdata file of v(clk) and v(cmp_out), read at half the supply."""
    rows = read_columns(path, 4)
    return decisions([row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows], vdd / 2, hold)


def half_bits(made, start, half_bit, count, per_half=5):
    """The middle decision of each of count half-bits from start; each half-bit must hold per_half decisions."""
    values = []
    for index in range(count):
        low, high = start + index * half_bit, start + (index + 1) * half_bit
        inside = [bit for edge, bit in made if low <= edge < high]
        if len(inside) != per_half:
            raise Garbled(f"half-bit {index} from {low:.6g} s holds {len(inside)} decisions, not {per_half}")
        values.append(inside[per_half // 2])
    return values


def longest_run(bits):
    """Length of the longest run of equal values."""
    if not bits:
        raise Garbled("no decisions")
    longest = run = 1
    for before, after in zip(bits, bits[1:]):
        run = run + 1 if after == before else 1
        longest = max(longest, run)
    return longest


def halves_of(bits):
    """The half-bit levels that a frame of bits is sent as, 1 meaning carrier on."""
    return [half for bit in bits for half in HALF_BITS[bit]]


def bit_errors(halves, expected=PREAMBLE_TAIL + PATTERN):
    """Pairs that are not 10 or 01, plus valid pairs that decode to another bit than expected."""
    if len(halves) != 2 * len(expected):
        raise Garbled(f"{len(halves)} half-bits for {len(expected)} bits")
    errors = 0
    for index, bit in enumerate(expected):
        pair = tuple(halves[2 * index:2 * index + 2])
        errors += pair != HALF_BITS[bit]
    return errors


def envelope(bits, half_bit):
    """(start, end) of each carrier burst for the Manchester bits, time from 0."""
    bursts = []
    for index, bit in enumerate(bits):
        first = 2 * index + (0 if bit else 1)
        bursts.append((first * half_bit, (first + 1) * half_bit))
    return bursts
