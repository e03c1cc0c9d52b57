"""Duty-cycle pattern of the reference's pwm stream."""

PERIOD = 256
SEGMENT = 16


def bit_reverse4(value):
    return int(f"{value:04b}"[::-1], 2)


def active(code):
    """Return, for each of the 256 cycles, 1 where pwm is low (the inverter drives vrefh).

    Code 16a + b holds pwm low for the first a cycles of every segment, plus
    cycle a of the b segments whose bit-reversed number is below b.
    """
    if not isinstance(code, int) or not 0 <= code < PERIOD:
        raise ValueError(f"code {code!r} is not an integer from 0 to 255")
    whole, extra = divmod(code, SEGMENT)
    cycles = []
    for cycle in range(PERIOD):
        segment, position = divmod(cycle, SEGMENT)
        if position < whole:
            cycles.append(1)
        elif position == whole:
            cycles.append(1 if bit_reverse4(segment) < extra else 0)
        else:
            cycles.append(0)
    return cycles


def ripple_mean(pattern, code, start):
    """Return the mean, over one period, of the running integral of the pattern's
    deviation from its level, starting at cycle start (in cycles times a full swing)."""
    level = code / PERIOD
    running = 0.0
    area = 0.0
    for index in range(PERIOD):
        deviation = pattern[(start + index) % PERIOD] - level
        area += running + 0.5 * deviation
        running += deviation
    return area / PERIOD


def centred_start(code):
    """Return the first cycle that centres the first filter node's ripple on its preset.

    A filter node preset at the level and driven from that cycle on keeps a mean
    equal to the preset, so the reference starts without a slow drift.
    """
    pattern = active(code)
    return min(range(PERIOD), key=lambda start: (abs(ripple_mean(pattern, code, start)), start))


def pwm_source(name, node, code, stop_ns, vdd, cycle_ns=2.5, edge_ns=0.05):
    """Return a PWL source of pwm (active low) for a steady code from t = 0 to stop_ns."""
    if stop_ns <= 0 or cycle_ns <= 0 or not 0 < edge_ns < cycle_ns:
        raise ValueError("stop time, cycle and edge must be positive, the edge shorter than a cycle")
    pattern = active(code)
    start = centred_start(code)
    count = int(stop_ns // cycle_ns) + 2
    levels = [0.0 if pattern[(start + index) % PERIOD] else vdd for index in range(count)]
    rows = [(0.0, levels[0])]
    for index in range(1, count):
        if levels[index] != levels[index - 1]:
            moment = index * cycle_ns
            rows.append((moment, levels[index - 1]))
            rows.append((moment + edge_ns, levels[index]))
    rows.append((count * cycle_ns, levels[-1]))
    body = " ".join(f"{moment:.4f}n {value:g}" for moment, value in rows)
    return f"{name} {node} 0 pwl({body})"
