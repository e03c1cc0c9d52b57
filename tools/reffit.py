"""Level error terms of the duty-cycle reference and their fits."""

import math

from tools import dutycycle

LOW = 0.2
SWING = 0.8
CYCLE_NS = 2.5
PERIOD_NS = dutycycle.PERIOD * CYCLE_NS
BUFFER_CENTRE = 0.6


def code_level(code):
    return LOW + SWING * code / dutycycle.PERIOD


def pulse_count(code):
    """Return the number of inverter output pulses (runs of pwm low) in one period."""
    pattern = dutycycle.active(code)
    return sum(1 for index in range(dutycycle.PERIOD) if pattern[index] and not pattern[index - 1])


def window_mean(times, values, start, stop):
    """Return the time-weighted mean of a piecewise-linear record over [start, stop]."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("times and values must pair up")
    if not stop > start:
        raise ValueError("the window must have a positive length")
    if start < times[0] or stop > times[-1]:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    area = 0.0
    for index in range(1, len(times)):
        left, right = times[index - 1], times[index]
        if right <= start or left >= stop:
            continue
        if right < left:
            raise ValueError("times must not fall")
        if right == left:
            continue
        slope = (values[index] - values[index - 1]) / (right - left)
        low, high = max(left, start), min(right, stop)
        area += (values[index - 1] + slope * (0.5 * (low + high) - left)) * (high - low)
    if not math.isfinite(area):
        raise ValueError("the record holds a value that is not finite")
    return area / (stop - start)


def sample(times, values, moments):
    """Return the record linearly interpolated at rising moments inside it."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("times and values must pair up")
    found = []
    index = 1
    previous = times[0]
    for moment in moments:
        if moment < times[0] or moment > times[-1]:
            raise ValueError(f"moment {moment:.4g} s lies outside the record")
        if moment < previous:
            raise ValueError("moments must rise")
        previous = moment
        while times[index] < moment:
            index += 1
        left, right = times[index - 1], times[index]
        if right == left:
            found.append(values[index])
        else:
            share = (moment - left) / (right - left)
            found.append(values[index - 1] + (values[index] - values[index - 1]) * share)
        if not math.isfinite(found[-1]):
            raise ValueError(f"the record is not finite at {moment:.4g} s")
    return found


def mean(values):
    if not values:
        raise ValueError("no values")
    return sum(values) / len(values)


class LevelTerms:
    """Measured level terms of one code.

    static is the inverter output's period mean less the code level, buffer the
    buffer output less its input at the quiet ticks, and the kicks are vref at
    the smp and latch edges less vref at the quiet tick, each a mean over points.
    """

    def __init__(self, code, static, level, buffer, kick_smp, kick_latch):
        self.code = code
        self.static = static
        self.level = level
        self.buffer = buffer
        self.kick_smp = kick_smp
        self.kick_latch = kick_latch


def level_terms(code, times, square, filtered, vref, window, quiet, smp, latch):
    """Return the LevelTerms of a run at a code.

    window is (start, stop) of exactly one period, and quiet, smp and latch
    hold each point's quiet tick and its smp and latch edges, in seconds.
    """
    return edge_terms(code, static_error(code, times, square, window), times, filtered, vref,
                      quiet, smp, latch)


def static_error(code, times, square, window):
    """Return the inverter output's mean over one period (start, stop) less the code level."""
    start, stop = window
    if abs((stop - start) - PERIOD_NS * 1e-9) > 1e-12:
        raise ValueError(f"the window lasts {(stop - start) * 1e9:.4f} ns, not one period")
    return window_mean(times, square, start, stop) - code_level(code)


def edge_terms(code, static, times, filtered, vref, quiet, smp, latch):
    """Return the LevelTerms of a code from its static error and a run of whole points.

    quiet, smp and latch hold each point's quiet tick and its smp and latch
    edges, in seconds.
    """
    if not (len(quiet) == len(smp) == len(latch)) or not quiet:
        raise ValueError("every point needs its quiet tick, smp edge and latch edge")
    for moments in zip(quiet, smp, latch):
        if not moments[0] < moments[1] < moments[2]:
            raise ValueError("each point's quiet tick must come before its smp and latch edges")

    # read vref and the filter output at each point's instants
    at_quiet = sample(times, vref, quiet)
    under = sample(times, filtered, quiet)
    at_smp = sample(times, vref, smp)
    at_latch = sample(times, vref, latch)
    return LevelTerms(code, static, mean(under),
                      mean([out - into for out, into in zip(at_quiet, under)]),
                      mean([edge - rest for edge, rest in zip(at_smp, at_quiet)]),
                      mean([edge - rest for edge, rest in zip(at_latch, at_quiet)]))


def least_squares(rows, targets):
    """Return (coefficients, residuals) of the least-squares solution of rows x = targets."""
    if len(rows) != len(targets) or not rows:
        raise ValueError("rows and targets must pair up")
    count = len(rows[0])
    if len(rows) < count or any(len(row) != count for row in rows):
        raise ValueError("too few rows, or rows of unequal length")
    values = [value for row in rows for value in row] + list(targets)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a fit input is not finite")

    # solve the normal equations by Gauss-Jordan elimination with partial pivoting
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(count)]
              + [sum(row[i] * target for row, target in zip(rows, targets))] for i in range(count)]
    scale = max(abs(normal[i][i]) for i in range(count))
    for column in range(count):
        pivot = max(range(column, count), key=lambda row: abs(normal[row][column]))
        if abs(normal[pivot][column]) <= 1e-12 * scale:
            raise ValueError("the fit is singular: the terms cannot be told apart")
        normal[column], normal[pivot] = normal[pivot], normal[column]
        for row in range(count):
            if row != column:
                factor = normal[row][column] / normal[column][column]
                normal[row] = [a - factor * b for a, b in zip(normal[row], normal[column])]
    solution = [normal[i][count] / normal[i][i] for i in range(count)]
    residuals = [target - sum(a * x for a, x in zip(row, solution)) for row, target in zip(rows, targets)]
    return solution, residuals


def static_row(code):
    """Return the static model's terms of a code: per ns of edge, bow and shift."""
    duty = code / dutycycle.PERIOD
    return [pulse_count(code) * SWING / PERIOD_NS, 4 * duty * (1 - duty), 1.0]


def fit_static(codes, statics):
    """Return ((EDGE_NS, BOW_V, SHIFT_V), residuals in V) of the static level errors."""
    solution, residuals = least_squares([static_row(code) for code in codes], statics)
    return tuple(solution), residuals


def fit_buffer(levels, offsets):
    """Return ((BUFFER_V, BUFFER_GAIN), residuals in V) of the buffer offsets against level."""
    solution, residuals = least_squares([[1.0, level - BUFFER_CENTRE] for level in levels], offsets)
    return tuple(solution), residuals


def comparator_offset(trip, quiet, smp, latch):
    """Return the comparator's own offset (V).

    trip is vin - vref at the quiet tick, and quiet, smp and latch hold vref at
    the quiet tick, the smp edge and the latch edge of the search points. The
    offset is the trip against the mean of vref at the two edges.
    """
    if not (len(quiet) == len(smp) == len(latch)) or not quiet:
        raise ValueError("every search point needs vref at its quiet tick and both edges")
    values = [trip] + list(quiet) + list(smp) + list(latch)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a trip or vref value is not finite")
    return trip + mean(quiet) - mean([0.5 * (a + b) for a, b in zip(smp, latch)])
