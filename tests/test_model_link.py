import pytest

import manchester
import model
import model_link
import model_params
import wake_frames

SETTLE = 3
GAP = 2


def ideal(frames, per_half=5):
    """Decisions that read back exactly the half-bits of the stream."""
    halves = manchester.halves_of((0,) * SETTLE + ((0,) * GAP + wake_frames.BITS) * frames)
    return [half for half in halves for _ in range(per_half)]


def flip(decisions, frame, half, which):
    """Invert the given decisions of one half-bit of one frame."""
    first = 2 * (SETTLE + frame * (GAP + len(wake_frames.BITS)) + GAP) + half
    for index in which:
        decisions[first * 5 + index] ^= 1


def misses(decisions, frames, rule):
    return wake_frames.missed_frames(decisions, frames, rule, SETTLE, GAP)


# STIMULUS
def test_stream_holds_the_preamble_and_the_frames():
    segments = wake_frames.stream(2, 12.0, SETTLE, GAP)
    levels = [level for count, level, _, _ in segments for _ in range(count // 50)]
    assert all(count % 50 == 0 and test == 0.0 and mode == 0 for count, _, test, mode in segments)
    assert levels == [12.0 * half for half in manchester.halves_of((0,) * SETTLE + ((0,) * GAP + (0, 0, 1, 0, 1, 1)) * 2)]


# COUNTING MISSES
def test_clean_frames_are_not_missed():
    assert misses(ideal(4), 4, wake_frames.middle) == 0
    assert misses(ideal(4), 4, wake_frames.majority) == 0


def test_each_rule_misses_what_it_reads_wrong():
    decisions = ideal(5)
    flip(decisions, 0, 4, [2])           # the middle decision alone
    flip(decisions, 1, 7, [0])           # an early decision alone
    flip(decisions, 3, 10, [1, 2, 3])    # most of a half-bit
    assert misses(decisions, 5, wake_frames.middle) == 2
    assert misses(decisions, 5, wake_frames.majority) == 1


def test_preamble_errors_outside_the_frame_are_not_counted():
    decisions = ideal(2)
    decisions[2 * 5 + 2] ^= 1
    first_gap = 2 * (SETTLE + 1 * (GAP + len(wake_frames.BITS)))
    decisions[first_gap * 5 + 2] ^= 1
    assert misses(decisions, 2, wake_frames.middle) == 0


def test_a_frame_with_two_errors_counts_once():
    decisions = ideal(3)
    flip(decisions, 2, 0, [2])
    flip(decisions, 2, 11, [2])
    assert misses(decisions, 3, wake_frames.middle) == 1


def test_worst_takes_the_higher_rate_in_either_order():
    assert model_link.worst({"pos": 0.002, "neg": 0.03}) == ("neg", 0.03)
    assert model_link.worst({"neg": 0.03, "pos": 0.002}) == ("neg", 0.03)
    assert model_link.worst({"pos": 0.03, "neg": 0.002}) == ("pos", 0.03)
    assert model_link.worst({"neg": 0.002, "pos": 0.03}) == ("pos", 0.03)


@pytest.mark.parametrize("damage", ["short", "long", "level"])
def test_garbled_decisions_fail(damage):
    decisions = ideal(2)
    if damage == "short":
        decisions = decisions[:-1]
    elif damage == "long":
        decisions += [0] * 5
    else:
        decisions[40] = 2
    with pytest.raises(manchester.Garbled):
        misses(decisions, 2, wake_frames.middle)


@pytest.mark.parametrize("damage", [{"gain": None}, {"f_high_hz": float("nan")}, {"n": 0.0}, {"noise_white_nv": -1.0}])
def test_missing_or_bad_parameters_fail(damage, tmp_path):
    parameters = {**model.TYPICAL, **damage}
    parameters = {name: value for name, value in parameters.items() if value is not None}
    with pytest.raises(model_link.spicerun.SimulationFailed):
        model_link.link(parameters, tmp_path, frames=2)


def test_no_rates_fail():
    with pytest.raises(manchester.Garbled):
        model_link.worst({})


# ON THE MODEL, NO NOISE
@pytest.mark.parametrize("carrier, offset, expected", [(12.0, 0.0, 0), (12.0, 0.6, 6), (12.0, -0.6, 6),
                                                      (20.0, 0.4, 0), (20.0, -0.4, 0)])
def test_quiet_model_frames(carrier, offset, expected):
    # The 12 mV step is about 0.93 mV, so a 0.6 mV offset hides every half-bit of one level.
    mean = model_params.detector_law(carrier, 1.49, 25.85) / 2
    decisions = model.run(wake_frames.stream(6, carrier, 40, GAP), {"noise": 0, "offset_mv": offset, "mean_mv": mean},
                          listing="decisions")
    assert wake_frames.missed_frames(decisions, 6, wake_frames.middle, 40, GAP) == expected
