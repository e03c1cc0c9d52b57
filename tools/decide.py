"""Decisions and their delays from a transient of the comparator."""


def read_table(path, columns):
    """Return rows of floats from a wrdata file with the given number of value columns.

    wrdata writes a time column before every value, so a row has 2 * columns fields.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise ValueError(f"{path}:{number}: expected {2 * columns} fields")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: cannot read '{line.strip()}'")
            rows.append([values[0]] + values[1::2])
    if len(rows) < 10:
        raise ValueError(f"{path}: too few samples")
    return rows


def crossing(times, values, threshold, start, stop, rising):
    """Return the first time in [start, stop] at which values cross threshold, or None."""
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > stop:
            continue
        before, after = values[index - 1], values[index]
        crossed = (before < threshold <= after) if rising else (before > threshold >= after)
        if crossed:
            span = after - before
            fraction = (threshold - before) / span if span else 0.0
            moment = times[index - 1] + fraction * (times[index] - times[index - 1])
            if start <= moment <= stop:
                return moment
    return None


def value_at(times, values, moment):
    """Return the linearly interpolated value at a moment inside the record."""
    if not times or moment < times[0] or moment > times[-1]:
        raise ValueError("moment outside the record")
    for index in range(1, len(times)):
        if times[index] >= moment:
            left, right = times[index - 1], times[index]
            if right == left:
                return values[index]
            share = (moment - left) / (right - left)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def decide(times, latch, dout, vdd, latch_edges, window):
    """Return [(bit, delay or None)] for each nominal latch edge.

    Each edge is found on the latch waveform near its nominal time. The bit is
    dout one window after the edge, and the delay is the time from the latch
    crossing vdd/2 to dout crossing vdd/2 towards that bit, if it crossed.
    """
    if vdd <= 0 or window <= 0:
        raise ValueError("vdd and window must be positive")
    half = vdd / 2
    results = []
    for nominal in latch_edges:
        edge = crossing(times, latch, half, nominal - 1e-9, nominal + 1e-9, rising=True)
        if edge is None:
            raise ValueError(f"no latch edge near {nominal * 1e9:.2f} ns")
        level = value_at(times, dout, edge + window)
        if half * 0.5 < level < half * 1.5:
            results.append((None, None))
            continue
        bit = 1 if level > half else 0
        moved = crossing(times, dout, half, edge, edge + window, rising=bool(bit))
        results.append((bit, None if moved is None else moved - edge))
    return results
