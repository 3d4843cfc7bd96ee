import cmath
import math
import os
import pathlib
import sys

LOOPS = ("dm", "cm")


def read_complex(path, count):
    """Frequency and `count` complex vectors from an ngspice wrdata file."""
    frequency, vectors = [], [[] for _ in range(count)]
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 * count:
            raise ValueError(f"{path}:{number}: expected {3 * count} columns, got {len(fields)}")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value is not finite")
        frequency.append(values[0])
        for index in range(count):
            vectors[index].append(complex(values[3 * index + 1], values[3 * index + 2]))
    if len(frequency) < 2 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise ValueError(f"{path}: needs at least two rising frequencies")
    return frequency, vectors


def loop_gain(vx, vy, iy):
    """Middlebrook's combination of the voltage and current return ratios."""
    gains = []
    for x, y, current in zip(vx, vy, iy):
        voltage_ratio = -x / y
        current_ratio = (1 - current) / current
        gains.append((voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2))
    return gains


def wrapped(degrees):
    """An angle folded into (-180, 180]."""
    return degrees - 360 * math.ceil((degrees - 180) / 360)


def worst_crossover(frequency, gains):
    """(phase margin, frequency) of the crossing of |T| = 1 with the least margin."""
    # The margin is folded into (-180, 180], so a loop whose sign is swapped (phase near +90 at
    # crossover) reads about -90 and fails, where an unwrapped phase would read 270.
    levels = [math.log10(abs(gain)) for gain in gains]
    phases = [math.degrees(cmath.phase(gain)) for gain in gains]
    crossings = []
    for index in range(len(levels) - 1):
        low, high = levels[index], levels[index + 1]
        if (low > 0) != (high > 0):
            share = low / (low - high)
            log_f = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
            phase = phases[index] + share * wrapped(phases[index + 1] - phases[index])
            crossings.append((wrapped(180 + phase), 10 ** log_f))
    if not crossings:
        raise ValueError("loop gain never crosses unity")
    return min(crossings)


def margins(folder):
    results = {}
    for loop in LOOPS:
        frequency, (vx, vy) = read_complex(pathlib.Path(folder) / f"loop_{loop}_v.txt", 2)
        current_frequency, (iy,) = read_complex(pathlib.Path(folder) / f"loop_{loop}_i.txt", 1)
        if current_frequency != frequency:
            raise ValueError(f"{loop}: voltage and current runs have different frequencies")
        margin, crossover = worst_crossover(frequency, loop_gain(vx, vy, iy))
        if not (math.isfinite(margin) and math.isfinite(crossover)):
            raise ValueError(f"{loop}: margin is not finite")
        results[loop] = (margin, crossover)
    return results


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("phase_margin: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        results = margins(folder)
    except (OSError, ValueError, ZeroDivisionError) as error:
        print(f"phase_margin: {error}", file=sys.stderr)
        return 1
    for loop, (margin, crossover) in results.items():
        print(f"pm_{loop}_deg = {margin:.2f}")
        print(f"fc_{loop}_hz = {crossover:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
