"""Successive approximation of the comparator's trip point."""

import math


def halving_steps(first, count):
    """Return count step sizes, each half the one before."""
    if not (math.isfinite(first) and first > 0) or count < 1:
        raise ValueError("the first step must be positive and the count at least one")
    return [first / 2 ** index for index in range(count)]


def next_level(level, step, bit):
    """Return the level after a decision: down by step after a 1 (vin above the trip), else up."""
    if bit not in (0, 1):
        raise ValueError(f"decision {bit!r} is neither 0 nor 1")
    return level - step if bit else level + step


def check_path(levels, bits, steps, tolerance=1e-6):
    """Fail unless each level follows the decision before it by that step's size.

    This shows that the search source read the same decisions as the analysis.
    """
    if len(levels) != len(bits) or len(levels) > len(steps) + 1:
        raise ValueError("levels, decisions and steps do not fit together")
    for index in range(1, len(levels)):
        want = next_level(levels[index - 1], steps[index - 1], bits[index - 1])
        if abs(levels[index] - want) > tolerance:
            raise ValueError(f"decision {index}: the input moved to {levels[index] * 1e3:.4f} mV, "
                             f"not {want * 1e3:.4f} mV")


def bracket(differences, bits, tolerance):
    """Return (low, high) of the trip: the highest difference decided 0 and the lowest decided 1.

    A 1 means vin - vref was above the trip. Decisions that disagree with a
    single trip point by more than tolerance fail, as does a search that never
    saw both decisions.
    """
    if len(differences) != len(bits) or not differences:
        raise ValueError("no decisions, or differences and decisions differ in length")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("every decision must be 0 or 1")
    if any(not math.isfinite(value) for value in differences):
        raise ValueError("a difference is not finite")
    lows = [value for value, bit in zip(differences, bits) if bit == 0]
    highs = [value for value, bit in zip(differences, bits) if bit == 1]
    if not lows or not highs:
        side = "above" if not highs else "below"
        raise ValueError(f"every decision was {0 if not highs else 1}, so the trip lies {side} "
                         f"the searched range")
    low, high = max(lows), min(highs)
    if low > high + tolerance:
        raise ValueError(f"decisions disagree: 0 at {low * 1e3:.4f} mV but 1 at {high * 1e3:.4f} mV")
    return low, high


def trip(differences, bits, tolerance):
    """Return the middle of the bracket (V, vin - vref)."""
    low, high = bracket(differences, bits, tolerance)
    return 0.5 * (low + high)
