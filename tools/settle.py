"""Settling time of a reference step."""

import math


def read_columns(path):
    """Return (times, values) from a two-column wrdata file."""
    times = []
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                moment, value = float(fields[0]), float(fields[1])
            except (ValueError, IndexError):
                raise ValueError(f"{path}:{number}: cannot read '{line.strip()}'")
            if not (math.isfinite(moment) and math.isfinite(value)):
                raise ValueError(f"{path}:{number}: value is not finite")
            times.append(moment)
            values.append(value)
    if len(times) < 10:
        raise ValueError(f"{path}: too few samples")
    return times, values


def settle_time(times, values, band, final_window):
    """Return (settle time, final value, initial value).

    The final value is the mean over the last final_window of the record,
    weighted by time, and the settle time is the last moment at which the
    record lies outside final +- band. A record still outside the band in
    its final window has not settled, which is an error, and so is one that
    still drifts by more than band / 4 over its last third, because its final
    value would then be wrong.
    """
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("times and values must pair up")
    if band <= 0 or final_window <= 0:
        raise ValueError("band and window must be positive")
    end = times[-1]
    start_final = end - final_window
    if start_final <= times[0]:
        raise ValueError("the record is shorter than its final window")
    area = 0.0
    span = 0.0
    for index in range(1, len(times)):
        left, right = times[index - 1], times[index]
        if right <= start_final:
            continue
        left_clip = max(left, start_final)
        width = right - left_clip
        area += 0.5 * (values[index - 1] + values[index]) * width
        span += width
    final = area / span
    last_out = times[0]
    for moment, value in zip(times, values):
        if abs(value - final) > band:
            last_out = moment
    if last_out >= start_final:
        raise ValueError("the record has not settled before its final window")
    deep = times[0] + (end - times[0]) * 2.0 / 3.0
    if any(abs(value - final) > band / 4 for moment, value in zip(times, values) if moment >= deep):
        raise ValueError("the record still drifts in its last third, so it is too short")
    return last_out, final, values[0]
