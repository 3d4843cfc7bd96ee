import pytest

import search


def test_finds_known_boundary():
    calls = []

    def above(value):
        calls.append(value)
        return value > 0.137

    found = search.bisect(above, 0.0, 0.6, 12)
    assert found == pytest.approx(0.137, abs=0.6 / 2 ** 12)
    assert len(calls) == 14


def test_boundary_near_either_end():
    assert search.bisect(lambda value: value > 0.01, 0.0, 1.0, 16) == pytest.approx(0.01, abs=1e-4)
    assert search.bisect(lambda value: value > 0.99, 0.0, 1.0, 16) == pytest.approx(0.99, abs=1e-4)


def test_inverted_probe_is_refused():
    with pytest.raises(search.NoBoundary):
        search.bisect(lambda value: value < 0.3, 0.0, 1.0, 8)


def test_boundary_outside_range_is_refused():
    with pytest.raises(search.NoBoundary):
        search.bisect(lambda value: value > 2.0, 0.0, 1.0, 8)


def test_bad_range_is_refused():
    with pytest.raises(ValueError):
        search.bisect(lambda value: value > 0.5, 1.0, 0.0, 8)
    with pytest.raises(ValueError):
        search.bisect(lambda value: value > 0.5, 0.0, 1.0, 0)


def test_widen_doubles_to_the_first_flip():
    calls = []

    def above(value):
        calls.append(value)
        return value > 0.2

    assert search.widen(above, 0.0, 0.15, 0.6) == pytest.approx(0.3)
    assert calls == [0.15, pytest.approx(0.3)]


def test_widen_keeps_a_range_that_already_flips():
    assert search.widen(lambda value: value > 0.01, 0.0, 0.15, 0.6) == 0.15


def test_widen_stops_at_the_limit():
    with pytest.raises(search.NoBoundary):
        search.widen(lambda value: value > 0.7, 0.0, 0.15, 0.6)
    assert search.widen(lambda value: value > 0.5, 0.0, 0.15, 0.6) == pytest.approx(0.6)


def test_widened_bisection_lands_on_the_same_cell():
    # The same 0.6 / 64 grid as one bisection of the whole range, for a boundary in each doubling.
    for edge in (0.0123, 0.0468, 0.149, 0.151, 0.29, 0.31, 0.5999):
        def above(value):
            return value > edge
        whole = search.bisect(above, 0.0, 0.6, 6)
        assert search.boundary(above, 0.0, 0.15, 0.6, 0.6 / 64) == pytest.approx(whole)
        assert abs(whole - edge) <= 0.6 / 128
