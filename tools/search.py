"""Bisection for the amplitude at which a probe first reports a flip."""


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
