"""Figures of merit computed from converter codes."""

import math


def min_step(codes):
    """Smallest step between codes at neighbouring test currents, in the order given."""
    if len(codes) < 2:
        raise ValueError("a step needs two codes")
    return min(later - earlier for earlier, later in zip(codes, codes[1:]))


def residuals(currents, codes):
    """Distances of the codes from their least-squares line against ln(current)."""
    if len(currents) != len(codes) or len(codes) < 3:
        raise ValueError("a fit needs three or more codes, one for each current")
    if min(currents) <= 0:
        raise ValueError("currents must be positive")
    x = [math.log(current) for current in currents]
    mean_x, mean_y = sum(x) / len(x), sum(codes) / len(codes)
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise ValueError("the currents must differ")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, codes)) / spread
    return [code - (mean_y + slope * (value - mean_x)) for value, code in zip(x, codes)]


def fit_error(currents, codes):
    """Largest distance of the codes from their least-squares line against ln(current)."""
    return max(abs(value) for value in residuals(currents, codes))


def fit_rms(currents, codes):
    """RMS distance of the codes from their least-squares line against ln(current)."""
    found = residuals(currents, codes)
    return math.sqrt(sum(value * value for value in found) / len(found))


def worst_distance(pairs):
    """Largest |a - b| over pairs of codes."""
    if not pairs:
        raise ValueError("no pairs")
    return max(abs(a - b) for a, b in pairs)
