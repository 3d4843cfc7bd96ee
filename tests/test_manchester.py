import pathlib

import pytest

import manchester

CASES = pathlib.Path(__file__).parent / "cases"
HALF = 50e-6
PERIOD = 10e-6
VDD = 1.8


def frame(halves, delay=8e-6, lead=20e-6):
    """A sampled clock and comparator output: each half-bit's level reaches the output delay after it starts."""
    times, clock, output = [], [], []
    step = 0.5e-6
    end = lead + len(halves) * HALF + 2 * PERIOD
    count = int(end / step)
    for index in range(count + 1):
        time = index * step
        phase = (time - 5e-6) % PERIOD
        times.append(time)
        clock.append(VDD if phase < PERIOD / 2 else 0.0)
        slot = int((time - lead - delay) // HALF)
        output.append(VDD * halves[slot] if 0 <= slot < len(halves) else 0.0)
    return times, clock, output


def errors(halves, start=20e-6):
    times, clock, output = frame(halves)
    made = manchester.decisions(times, clock, output, VDD / 2, 5e-6)
    return manchester.bit_errors(manchester.half_bits(made, start, HALF, 12))


RIGHT = [0, 1, 0, 1, 1, 0, 0, 1, 1, 0, 1, 0]


def test_correct_frame_has_no_error():
    assert errors(RIGHT) == 0


def test_inverted_frame_fails_every_bit():
    assert errors([1 - bit for bit in RIGHT]) == 6


def test_frame_shifted_by_one_half_bit_fails():
    assert errors([0] + RIGHT[:-1]) >= 3
    assert errors(RIGHT[1:] + [0]) >= 3


def test_one_flipped_half_bit_is_one_error():
    for index in range(len(RIGHT)):
        flipped = list(RIGHT)
        flipped[index] = 1 - flipped[index]
        assert errors(flipped) == 1


def test_middle_decision_is_read():
    made = [(0.5e-6 + k * PERIOD, bit) for k, bit in enumerate([0, 0, 1, 0, 0])]
    assert manchester.half_bits(made, 0.0, HALF, 1) == [1]


def test_decision_edge_and_hold():
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6]
    clock = [0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD]
    output = [0.0, 0.0, 0.0, VDD, VDD, VDD, VDD]
    made = manchester.decisions(times, clock, output, VDD / 2, 1.5e-6)
    assert len(made) == 1
    assert made[0][0] == pytest.approx(1.5e-6)
    assert made[0][1] == 1
    falling = manchester.decisions(times, [VDD - level for level in clock], output, VDD / 2, 0.5e-6)
    assert [edge for edge, _ in falling] == [pytest.approx(3.5e-6)]


def test_missing_decisions_fail():
    times, clock, output = frame(RIGHT)
    made = manchester.decisions(times, clock, output, VDD / 2, 5e-6)
    with pytest.raises(manchester.Garbled):
        manchester.half_bits(made[:-20], 20e-6, HALF, 12)


def test_wrong_length_fails():
    with pytest.raises(manchester.Garbled):
        manchester.bit_errors(RIGHT[:-1])


def test_garbled_files_fail():
    for name in ("wrdata_garbled.txt", "wrdata_short.txt", "wrdata_columns.txt"):
        with pytest.raises(manchester.Garbled):
            manchester.read_columns(CASES / name, 4)
    with pytest.raises(FileNotFoundError):
        manchester.read_columns(CASES / "absent.txt", 4)


def test_envelope_bursts():
    assert manchester.envelope([1, 0], HALF) == [(0.0, HALF), (3 * HALF, 4 * HALF)]


def test_decisions_from_wrdata_file(tmp_path):
    times, clock, output = frame(RIGHT)
    path = tmp_path / "frame.txt"
    path.write_text("".join(f" {t:.9e} {c:.6e} {t:.9e} {o:.6e}\n" for t, c, o in zip(times, clock, output)))
    made = manchester.decisions_from_file(path, VDD, 5e-6)
    direct = manchester.decisions(times, clock, output, VDD / 2, 5e-6)
    assert [bit for _, bit in made] == [bit for _, bit in direct]
    assert [edge for edge, _ in made] == pytest.approx([edge for edge, _ in direct], abs=1e-12)
    assert manchester.bit_errors(manchester.half_bits(made, 20e-6, HALF, 12)) == 0


def test_frame_is_sent_as_its_half_bits():
    assert manchester.halves_of(manchester.PREAMBLE_TAIL + manchester.PATTERN) == [0, 1, 0, 1, 1, 0, 0, 1, 1, 0, 1, 0]
    assert manchester.halves_of([]) == []
