"""Piecewise-linear tables."""

import bisect


def interpolate(xs, ys, x):
    """Linear interpolation in a table sorted by x, held flat beyond its ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = bisect.bisect_right(xs, x)
    share = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
    return ys[k - 1] + share * (ys[k] - ys[k - 1])


def slope(xs, ys, x):
    """Slope of the table at x, from the segment that holds it."""
    if len(xs) < 2:
        raise ValueError("a slope needs two points")
    k = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    return (ys[k] - ys[k - 1]) / (xs[k] - xs[k - 1])


def interpolate_rows(levels, rows, level, x):
    """Two-way interpolation: rows[i] = (xs, ys) taken at levels[i], blended linearly in level."""
    if level <= levels[0]:
        return interpolate(*rows[0], x)
    if level >= levels[-1]:
        return interpolate(*rows[-1], x)
    k = bisect.bisect_right(levels, level)
    share = (level - levels[k - 1]) / (levels[k] - levels[k - 1])
    low = interpolate(*rows[k - 1], x)
    high = interpolate(*rows[k], x)
    return low + share * (high - low)
