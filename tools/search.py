"""Bisection for the amplitude at which a probe first reports a flip."""

import math


class NoBoundary(ValueError):
    """The probe does not change between the ends of the range."""


def bisect(above, low, high, steps):
    """The boundary between low, where above() is False, and high, where it is True, after steps halvings."""
    if not low < high or steps < 1:
        raise ValueError("need low < high and at least one step")
    if above(low):
        raise NoBoundary(f"the probe already flips at {low:g}")
    if not above(high):
        raise NoBoundary(f"the probe does not flip by {high:g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if above(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def widen(above, low, high, limit):
    """The first of high, 2 high, 4 high ... up to limit at which above() is True, for a boundary near low.

    Halving [low, high] then ends on the same cells as halving [low, limit] would, when limit / high is a power of 2.
    """
    if not low < high <= limit:
        raise ValueError("need low < high <= limit")
    while not above(high):
        if high >= limit:
            raise NoBoundary(f"the probe does not flip by {limit:g}")
        high = min(2 * (high - low) + low, limit)
    return high


def boundary(above, low, first, limit, resolution):
    """widen() from first up to limit, then bisect() down to cells of resolution, aligned on low."""
    high = widen(above, low, first, limit)
    return bisect(above, low, high, round(math.log2((high - low) / resolution)))
