# ==============================================================================
# signal.py : crossings, slopes and averages of sampled signals
# ==============================================================================

import numpy as np


class SignalError(ValueError):
    """A signal is too short, unordered, or never does what is asked of it."""


def _check(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise SignalError("x and y must be one-dimensional and of equal length")
    if len(x) < 2:
        raise SignalError("need at least two samples")
    if np.any(np.diff(x) <= 0):
        raise SignalError("x must increase strictly")
    return x, y


# ------------------------------------------------------------------------------
# Point values
# ------------------------------------------------------------------------------

def value_at(x, y, x0):
    """Linear interpolation of y at x0, which must lie inside x."""
    x, y = _check(x, y)
    if not x[0] <= x0 <= x[-1]:
        raise SignalError(f"{x0:g} lies outside {x[0]:g} .. {x[-1]:g}")
    return float(np.interp(x0, x, y))


def slope(x, y):
    """dy/dx at every sample (central differences inside, one-sided at the ends)."""
    x, y = _check(x, y)
    return np.gradient(y, x)


def crossings(x, y, level, direction="either"):
    """Every x where y crosses level, by linear interpolation.

    direction is "rise", "fall" or "either"."""
    if direction not in ("rise", "fall", "either"):
        raise SignalError(f"unknown direction {direction!r}")
    x, y = _check(x, y)
    d = y - level
    found = []
    for i in range(len(x) - 1):
        a, b = d[i], d[i + 1]
        if a == b or (a > 0 and b > 0) or (a < 0 and b < 0):
            continue
        if a == 0 and i > 0:
            continue
        rising = b > a
        if direction == "rise" and not rising or direction == "fall" and rising:
            continue
        found.append(float(x[i] + (x[i + 1] - x[i]) * a / (a - b)))
    return found


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def mean_between(x, y, x1, x2):
    """Average of y over x1 .. x2 by the trapezoid rule."""
    x, y = _check(x, y)
    if not (x[0] <= x1 < x2 <= x[-1]):
        raise SignalError(f"window {x1:g} .. {x2:g} is not inside {x[0]:g} .. {x[-1]:g}")
    inside = (x > x1) & (x < x2)
    xs = np.concatenate(([x1], x[inside], [x2]))
    ys = np.concatenate(([np.interp(x1, x, y)], y[inside], [np.interp(x2, x, y)]))
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(xs)) / 2 / (x2 - x1))


def settle_time(x, y, start, stop, final, tolerance):
    """Time from start until y stays within tolerance of final up to stop.

    The answer is where the last excursion outside the band ends. A signal
    that is still outside the band at stop has not settled and fails."""
    x, y = _check(x, y)
    if not (x[0] <= start < stop <= x[-1]):
        raise SignalError(f"window {start:g} .. {stop:g} is not inside {x[0]:g} .. {x[-1]:g}")
    if tolerance <= 0:
        raise SignalError("tolerance must be positive")
    inside = (x >= start) & (x <= stop)
    xs, error = x[inside], np.abs(y[inside] - final)
    if len(xs) < 2:
        raise SignalError("fewer than two samples in the window")
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(xs) - 1:
        raise SignalError(f"still {error[-1]:g} from the final value at {stop:g}")
    a, b = error[last], error[last + 1]
    return float(xs[last] + (xs[last + 1] - xs[last]) * (a - tolerance) / (a - b) - start)
