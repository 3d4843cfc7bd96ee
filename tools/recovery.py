"""Recovery bench: the weak frame's bit errors from the comparator decisions that the deck wrote."""

import os
import pathlib
import sys

import manchester

HALF_BIT = 50e-6
CLOCK_PERIOD = 10e-6


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    try:
        rows = manchester.read_columns(folder / "recovery.txt", 4)
        high = max(row[1] for row in rows)
        made = manchester.decisions_from_file(folder / "recovery.txt", high, CLOCK_PERIOD / 2)
        if not made:
            raise manchester.Garbled("the clock never rose")
        # The clock starts half a period into the frame, so the first edge marks its start.
        start = made[0][0] - CLOCK_PERIOD / 2
        halves = manchester.half_bits(made, start, HALF_BIT, 2 * len(manchester.PREAMBLE_TAIL + manchester.PATTERN))
    except (manchester.Garbled, OSError) as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1
    sent = manchester.halves_of(manchester.PREAMBLE_TAIL + manchester.PATTERN)
    print("recovered half-bits " + "".join(map(str, halves)) + ", sent " + "".join(map(str, sent)))
    print(f"bit_errors = {manchester.bit_errors(halves)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
