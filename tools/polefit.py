"""Two-pole fit of the reference filter's step response."""

import math

from tools import noisesum, reffit, spicenet


def step_response(p1, p2, moment):
    """Return the normalised two-pole step response at a moment (poles in 1/s)."""
    if moment <= 0:
        return 0.0
    if abs(p2 - p1) <= 1e-7 * max(p1, p2):
        pole = 0.5 * (p1 + p2)
        return 1.0 - (1.0 + pole * moment) * math.exp(-pole * moment)
    return 1.0 - (p2 * math.exp(-p1 * moment) - p1 * math.exp(-p2 * moment)) / (p2 - p1)


def mid_response(tau1, tau2, ratio, moment):
    """Return the normalised step response of the filter's first node (R1 C1 and R2 C2 in s).

    Its zero at 1/tau2 tells apart the two solutions of the time constants,
    which give the output the same poles. With C2 present the poles never meet.
    """
    if moment <= 0:
        return 0.0
    if not ratio > 0:
        raise ValueError("the capacitor ratio must be positive")
    a, b = 1.0 / tau1, 1.0 / tau2
    p1, p2 = poles(tau1, tau2, ratio)
    return (1.0 - a * (b - p1) / (p1 * (p2 - p1)) * math.exp(-p1 * moment)
            + a * (b - p2) / (p2 * (p2 - p1)) * math.exp(-p2 * moment))


def poles(tau1, tau2, ratio):
    """Return the poles (p1 <= p2, 1/s) of the filter with R1 C1, R2 C2 and C2/C1."""
    if not all(math.isfinite(value) and value > 0 for value in (tau1, tau2)) or ratio < 0:
        raise ValueError("time constants must be positive and the ratio not negative")
    total = 1.0 / tau1 + (1.0 + ratio) / tau2
    product = 1.0 / (tau1 * tau2)
    spread = math.sqrt(max(total * total - 4.0 * product, 0.0))
    return 0.5 * (total - spread), 0.5 * (total + spread)


def rms_error(model, times, values):
    return math.sqrt(sum((model(moment) - value) ** 2 for moment, value in zip(times, values)) / len(times))


def fit_poles(times, response):
    """Return (p1, p2, rms residual) of the two-pole response that fits a normalised step.

    The step starts at time 0. A coarse grid gives the start, and Gauss-Newton
    steps in the logarithms of the poles refine it.
    """
    if len(times) != len(response) or len(times) < 20:
        raise ValueError("a step fit needs at least 20 paired samples")
    if not all(math.isfinite(value) for value in list(times) + list(response)):
        raise ValueError("a step sample is not finite")
    span = times[-1]
    if span <= 0:
        raise ValueError("the step record has no length")

    # coarse grid of pole pairs over four decades about the record length
    grid = [10 ** (index / 8.0) / span for index in range(-8, 25)]
    best = None
    for first in range(len(grid)):
        for second in range(first, len(grid)):
            error = rms_error(lambda t: step_response(grid[first], grid[second], t), times, response)
            if best is None or error < best[0]:
                best = (error, grid[first], grid[second])
    logs = [math.log(best[1]), math.log(best[2] * 1.01)]

    # damped Gauss-Newton in log p1 and log p2
    def residuals(point):
        p1, p2 = math.exp(point[0]), math.exp(point[1])
        return [step_response(p1, p2, moment) - value for moment, value in zip(times, response)]

    damping = 1e-3
    current = residuals(logs)
    cost = sum(value * value for value in current)
    for _ in range(200):
        columns = []
        for index in range(2):
            moved = list(logs)
            moved[index] += 1e-6
            columns.append([(after - before) / 1e-6 for after, before in zip(residuals(moved), current)])
        a11 = sum(value * value for value in columns[0])
        a22 = sum(value * value for value in columns[1])
        a12 = sum(x * y for x, y in zip(columns[0], columns[1]))
        g1 = sum(x * r for x, r in zip(columns[0], current))
        g2 = sum(x * r for x, r in zip(columns[1], current))
        a11d, a22d = a11 * (1 + damping), a22 * (1 + damping)
        determinant = a11d * a22d - a12 * a12
        if determinant <= 0:
            break
        step = [-(a22d * g1 - a12 * g2) / determinant, -(a11d * g2 - a12 * g1) / determinant]
        trial = [logs[0] + step[0], logs[1] + step[1]]
        trial_residuals = residuals(trial)
        trial_cost = sum(value * value for value in trial_residuals)
        if trial_cost < cost:
            logs, current, cost = trial, trial_residuals, trial_cost
            damping = max(damping / 10, 1e-9)
            if max(abs(value) for value in step) < 1e-9:
                break
        else:
            damping *= 10
            if damping > 1e9:
                break
    p1, p2 = sorted(math.exp(value) for value in logs)
    return p1, p2, math.sqrt(cost / len(times))


def time_constants(p1, p2, ratio, slack=1e-3):
    """Return the (tau1, tau2) pairs in s that give poles p1 and p2 with C2/C1 = ratio.

    p1 + p2 = 1/tau1 + (1 + ratio)/tau2 and p1 p2 = 1/(tau1 tau2) have two
    solutions, equal when tau2 = (1 + ratio) tau1. A discriminant below zero
    by less than slack of its scale is taken as zero.
    """
    if not all(math.isfinite(value) and value > 0 for value in (p1, p2)) or not ratio > 0:
        raise ValueError("poles and the capacitor ratio must be positive")
    total, product = p1 + p2, p1 * p2
    discriminant = total * total - 4 * (1 + ratio) * product
    if discriminant < -slack * total * total:
        raise ValueError(f"poles {p1:.4g} and {p2:.4g} 1/s fit no RC ladder with C2/C1 = {ratio:.4f}")
    root = math.sqrt(max(discriminant, 0.0))
    pairs = []
    for inverse_tau2 in ((total - root) / (2 * (1 + ratio)), (total + root) / (2 * (1 + ratio))):
        pairs.append((inverse_tau2 / product, 1.0 / inverse_tau2))
    return pairs


def choose_time_constants(pairs, ratio, times, mid):
    """Return ((tau1, tau2), [rms error of each pair]) of the pair that fits the first node best."""
    errors = [rms_error(lambda t: mid_response(tau1, tau2, ratio, t), times, mid) for tau1, tau2 in pairs]
    best = min(range(len(pairs)), key=lambda index: errors[index])
    return pairs[best], errors


def normalised(times, values, start, initial, final, count):
    """Return (moments after start, normalised values) on count even steps to the record's end."""
    if final == initial:
        raise ValueError("the step has no height")
    if not times[0] <= start < times[-1]:
        raise ValueError("the step lies outside the record")
    span = times[-1] - start
    moments = [start + span * (index + 1) / count for index in range(count)]
    values = reffit.sample(times, values, moments)
    return ([moment - start for moment in moments],
            [(value - initial) / (final - initial) for value in values])


def capacitor_ratio(text, cell="reffilt", nets=None):
    """Return C2/C1 of the filter from its cap_cmim areas.

    In the leaf cell, C2 sits on the output port. In a flat cell that holds
    other capacitors too, nets names (C1's plate, C2's plate).
    """
    cells = spicenet.subcircuits(text)
    if cell not in cells or len(cells[cell].ports) < 2:
        raise ValueError(f"no subcircuit {cell} with an input and an output port")
    plates = spicenet.plate_units(text, cell)
    if nets is None:
        output = cells[cell].ports[1]
        if len(plates) != 2 or output not in plates:
            raise ValueError(f"{cell} must hold cap_cmim on exactly two nets, one of them {output}")
        inner = next(net for net in plates if net != output)
    else:
        inner, output = nets
        missing = [net for net in nets if net not in plates]
        if missing:
            raise ValueError(f"{cell} holds no cap_cmim on {', '.join(missing)}")
    return noisesum.plate_area(plates[output]) / noisesum.plate_area(plates[inner])
