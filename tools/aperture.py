"""Aperture delay and trip offset from vernier ramps."""

import math


def transition(bits, first_shift, step, rising):
    """Return the ramp shift at which the decisions turn.

    Point p sees a ramp that crosses the level first_shift + p * step after
    its sampling edge. On a rising ramp early crossings read 1, on a falling
    ramp they read 0, so the number of such points places the turn.
    """
    if not bits:
        raise ValueError("no decisions")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("decisions must be 0 or 1")
    if step <= 0:
        raise ValueError("the shift step must be positive")
    leading = 1 if rising else 0
    count = sum(1 for bit in bits if bit == leading)
    if count == 0 or count == len(bits):
        raise ValueError("the ramp never crosses the trip point inside its range")
    return first_shift + (count - 0.5) * step


def aperture(rise_bits, fall_bits, first_shift, step, slope):
    """Return (delay, offset) from a rising and a falling vernier ramp.

    The rising ramp turns at delay - offset / slope and the falling one at
    delay + offset / slope. Units follow the inputs (ns, V/ns, V).
    """
    if slope <= 0 or not math.isfinite(slope):
        raise ValueError("the ramp slope must be positive")
    rise_turn = transition(rise_bits, first_shift, step, rising=True)
    fall_turn = transition(fall_bits, first_shift, step, rising=False)
    delay = 0.5 * (rise_turn + fall_turn)
    offset = 0.5 * slope * (fall_turn - rise_turn)
    return delay, offset
