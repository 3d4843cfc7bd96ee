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
