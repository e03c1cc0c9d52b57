"""Stored bits against the ideal comparison."""

import math


def sine_points(count, offset, amplitude, phase_shift):
    """Return the ideal input of each point of a coherent one-cycle sine.

    phase_shift is the extra phase (radians) of the measured aperture over the
    one the stimulus was aligned to.
    """
    if count <= 0:
        raise ValueError("no points")
    return [offset + amplitude * math.sin(2 * math.pi * p / count + phase_shift)
            for p in range(count)]


def bit_errors(stored, ideal, level, lsb):
    """Return (errors, counted, list of wrong points).

    A point is counted when its ideal input lies more than one LSB from the
    level, and is wrong when its stored bit differs from ideal > level.
    """
    if len(stored) != len(ideal):
        raise ValueError("stored bits and ideal inputs differ in length")
    if lsb <= 0:
        raise ValueError("the LSB must be positive")
    errors = 0
    counted = 0
    wrong = []
    for point, (bit, value) in enumerate(zip(stored, ideal)):
        if bit not in (0, 1):
            raise ValueError(f"point {point} has no stored bit")
        if abs(value - level) <= lsb:
            continue
        counted += 1
        if bit != (1 if value > level else 0):
            errors += 1
            wrong.append(point)
    return errors, counted, wrong


def code_level(code, low=0.2, high=1.0):
    """Return the nominal reference level of a code."""
    if not 0 <= code <= 255:
        raise ValueError("code out of range")
    return low + (high - low) * code / 256.0
