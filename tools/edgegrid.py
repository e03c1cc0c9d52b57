"""Phase edges of a co-simulated run against the controller's tick grid."""

import math
import re


def edges(times, values, threshold):
    """Return every crossing of threshold as (time, rising), linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("times and values differ in length, or there are too few")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if not (math.isfinite(before) and math.isfinite(after)):
            raise ValueError(f"a value near {times[index]:.4g} is not finite")
        rising = before < threshold <= after
        if rising or before > threshold >= after:
            share = (threshold - before) / (after - before)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), rising))
    return found


def off_grid(moments, period, offset, tolerance):
    """Return (moment, error) of each moment farther than tolerance from offset + k period.

    The error is signed: a negative one is an edge that left early.
    """
    if not period > 0 or not tolerance > 0:
        raise ValueError("the period and tolerance must be positive")
    missed = []
    for moment in moments:
        error = (moment - offset) - period * round((moment - offset) / period)
        if abs(error) > tolerance:
            missed.append((moment, error))
    return missed


REVERSAL = re.compile(r"time reversal", re.IGNORECASE)


def reversals(log_text):
    """Return how many times the co-simulation shim reported a time reversal."""
    return sum(1 for line in log_text.splitlines() if REVERSAL.search(line))
