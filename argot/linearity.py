from fractions import Fraction

import numpy as np

LSB_V = 1.6 / 1024
MID_CODE = 511.5


def _points(inputs_v, codes):
    x = np.asarray(inputs_v, dtype=float)
    y = np.asarray(codes, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError("inputs and codes must be two lists of equal length")
    if len(x) < 3:
        raise ValueError("at least three points are needed, got %d" % len(x))
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("inputs and codes must be finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("inputs must be distinct")
    return x, y


def endpoint_error_lsb(inputs_v, codes):
    """Largest code error in LSB against the line through the two end points, with its sign."""
    x, y = _points(inputs_v, codes)
    if y[-1] <= y[0]:
        raise ValueError("codes do not rise with the input")
    line = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    error = y - line
    worst = int(np.argmax(np.abs(error)))
    return float(error[worst])


def offset_v(inputs_v, codes, lsb_v=LSB_V):
    """Input-referred offset from the least-squares line: the input shift that centres the transfer.

    An ideal converter gives code floor(v/lsb + 512), whose mean over the fractions of an LSB
    is v/lsb + 511.5. A positive offset reads as if the input were higher by that much.
    """
    x, y = _points(inputs_v, codes)
    # slope sign in exact arithmetic: the float fit reads a zero slope as up to about 1e-15
    # either way, and a positive one gave 4e12 V of offset
    exact_x = [Fraction(value) for value in x]
    exact_y = [Fraction(value) for value in y]
    if len(x) * sum(a * b for a, b in zip(exact_x, exact_y)) <= sum(exact_x) * sum(exact_y):
        raise ValueError("codes do not rise with the input (least-squares slope not above zero)")
    slope, intercept = np.polyfit(x / lsb_v, y, 1)
    return float((intercept - MID_CODE) / slope * lsb_v)
