import re

import pytest

import manchester
import spicerun
import testpath

HALF = testpath.HALF_BIT
PERIOD = testpath.CLOCK_PERIOD
FRAME_HALVES = manchester.halves_of(manchester.PREAMBLE_TAIL + manchester.PATTERN)


def sampled(start, levels, dip=0.0):
    """out_p - out_n sampled every 1 us: each half-bit's level, with a dip of `dip` from 20 to 30 us into it."""
    times, values = [], []
    for index, level in enumerate(levels):
        for micro in range(50):
            times.append(start + index * HALF + micro * 1e-6)
            values.append(level - (dip if 20 <= micro < 30 else 0.0))
    return times, values


# MIDDLE DECISION READOUT
def test_middle_level_is_read_before_the_third_edge():
    # Levels step up by 1 mV a half-bit, with a 0.4 mV dip around the middle decision that the read must see.
    times, values = sampled(1e-3, [k * 1e-3 for k in range(12)], dip=0.4e-3)
    read = testpath.middle_levels(times, values, 1e-3, 12)
    assert read == pytest.approx([k * 1e-3 - 0.4e-3 for k in range(12)], abs=1e-9)


def test_middle_level_outside_the_samples_fails():
    times, values = sampled(1e-3, [0.0] * 4)
    with pytest.raises(manchester.Garbled):
        testpath.middle_levels(times, values, 1e-3, 5)


# HOLD MARGINS
def test_margins_of_second_equal_half_bits_only():
    # The frame 00 1011 has equal neighbours at half-bits 4, 6 and 8 (1, 0 and 1).
    levels = [0.1 * (index + 1) * (1 if half else -1) for index, half in enumerate(FRAME_HALVES)]
    assert testpath.hold_margins(levels, FRAME_HALVES) == pytest.approx([0.5, 0.7, 0.9])


def test_a_margin_on_the_wrong_side_is_negative():
    levels = [0.2 if half else -0.2 for half in FRAME_HALVES]
    levels[6] = 0.003  # a zero half-bit read slightly positive
    margins = testpath.hold_margins(levels, FRAME_HALVES)
    assert min(margins) == pytest.approx(-0.003)
    assert margins == pytest.approx([0.2, -0.003, 0.2])


def test_margin_worst_taken_whichever_comes_first():
    levels = [0.2 if half else -0.2 for half in FRAME_HALVES]
    early, late = list(levels), list(levels)
    early[4], late[8] = 0.012, 0.012
    assert min(testpath.hold_margins(early, FRAME_HALVES)) == pytest.approx(0.012)
    assert min(testpath.hold_margins(late, FRAME_HALVES)) == pytest.approx(0.012)


def test_margins_of_mismatched_lengths_fail():
    with pytest.raises(manchester.Garbled):
        testpath.hold_margins([0.1] * 11, FRAME_HALVES)


# STIMULUS
def pwl_points(text, name):
    match = re.search(rf"^{name} \S+ 0 PWL\(([^)]*)\)", text, re.M)
    values = [float(value) for value in match.group(1).replace("{vdd}", "1.8").split()]
    return list(zip(values[0::2], values[1::2]))


def test_clock_runs_only_inside_its_windows():
    text = testpath.clock([(5e-6, 30e-6), (1e-3 + 5e-6, 1e-3 + 20e-6)])
    rising = [time for (time, level), (_, after) in zip(pwl_points(text, "Vclock"), pwl_points(text, "Vclock")[1:])
              if level == 0 and after == 1.8]
    assert rising == pytest.approx([5e-6, 15e-6, 25e-6, 1.005e-3, 1.015e-3])


def test_clock_windows_out_of_order_fail():
    with pytest.raises(ValueError):
        testpath.clock([(1e-3, 2e-3), (0.5e-3, 0.6e-3)])


def test_tester_steps_tp_alone_with_the_carrier():
    text = testpath.tester(0.43, 0.42, 2e-3, [(1e-3, 1), (1.05e-3, 0), (1.1e-3, 0)])
    points = pwl_points(text, "Vtp")
    assert points[0] == (0.0, 0.43)
    assert [level for _, level in points[1:]] == pytest.approx([0.43, 0.432, 0.432, 0.43])
    assert points[2][0] - points[1][0] == pytest.approx(testpath.EDGE)
    assert re.search(r"^Vtn tester_n 0 0.42$", text, re.M)


def test_frame_changes_follow_the_half_bits():
    changes = testpath.frame_changes((1, 0), 2e-3)
    assert changes == [(2e-3, 1), (2e-3 + HALF, 0), (2e-3 + 2 * HALF, 0), (2e-3 + 3 * HALF, 1)]


# RUNS AND HEADERS
def test_longest_run():
    assert manchester.longest_run([0, 1, 1, 1, 0, 0]) == 3
    assert manchester.longest_run([1, 1, 0, 0, 0, 0]) == 4
    with pytest.raises(manchester.Garbled):
        manchester.longest_run([])


def test_mismatch_header_draws_the_sample(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.include models.spice\n"
                      ".option seed=1 reltol=1e-4\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = spicerun.mismatch_header(17).read_text()
    assert ".param MC_MM_SWITCH=1\n" in text and ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=17 reltol=1e-4\n" in text


def test_mismatch_header_without_its_switch_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".include models.spice\n.option seed=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spicerun.SimulationFailed):
        spicerun.mismatch_header(3)


def test_a_transient_operating_point_counts_as_a_failed_run():
    log = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert spicerun.FAULTS.search(log)
    assert not spicerun.FAULTS.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


# THRESHOLD SIGN AT REST
def comparator(trip, window=2, tie=None):
    """ones() of an ideal comparator with its trip at `trip`; at exactly the trip it gives `tie` ones."""
    def ones_at(amplitude):
        if tie is not None and amplitude == trip:
            return tie
        return window if amplitude > trip else 0
    return ones_at


def test_sign_at_rest_from_a_clear_trip_either_way():
    import threshold
    assert threshold.sign_at_rest(comparator(0.03e-3), 2, 9.4e-6) == 1
    assert threshold.sign_at_rest(comparator(-0.05e-3), 2, 9.4e-6) == -1


def test_sign_at_rest_with_split_decisions_within_a_cell():
    import threshold
    assert threshold.sign_at_rest(comparator(0.0, tie=1), 2, 9.4e-6) == 0


def test_sign_at_rest_with_split_decisions_that_a_cell_does_not_decide_fails():
    import threshold
    drifting = comparator(0.0, tie=1)
    with pytest.raises(manchester.Garbled):
        threshold.sign_at_rest(lambda amplitude: 1 if abs(amplitude) < 1e-4 else drifting(amplitude), 2, 9.4e-6)


def test_tester_starts_at_its_initial_share_of_the_step():
    text = testpath.tester(0.43, 0.42, 2e-3, [(1e-3, 1), (1.05e-3, 0)], initial=0.5)
    points = pwl_points(text, "Vtp")
    assert points[0] == (0.0, pytest.approx(0.431))
    assert [level for _, level in points[1:]] == pytest.approx([0.431, 0.432, 0.432, 0.43])
