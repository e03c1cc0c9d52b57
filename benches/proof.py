"""Proof capture: aperture ramps, then one pass at three preset codes."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import whole  # noqa: E402
from tools import aperture, cosimlog, decide, proofcheck  # noqa: E402

LSB = 0.8 / 256
SINE_POINTS = 16
SINE_CODES = (83, 129, 173)
AMPLITUDE = 0.4 * 10 ** (-1 / 20)
FREQUENCY = 1.0 / (SINE_POINTS * whole.POINT_NS * 1e-9)
SLOPE_V_PER_NS = 2 * math.pi * FREQUENCY * AMPLITUDE * 1e-9
RAMP_CODE = 128
# The ramps cross the level from 2.25 to 9.75 ns after each smp edge, so each turn is found
# wherever the aperture lies in its 3 to 9 ns window with up to 2 mV of trip offset.
RAMP_POINTS = 16
FIRST_SHIFT_NS = 2.25
SHIFT_STEP_NS = 0.5
NOMINAL_APERTURE_NS = 6.25
WINDOW_NS = (3.0, 9.0)


def ramp_source(rising):
    """Return a PWL source: one ramp a point, crossing the level at a growing shift."""
    level = proofcheck.code_level(RAMP_CODE)
    sign = 1.0 if rising else -1.0
    rows = []
    for point in range(RAMP_POINTS + 1):
        crossing = whole.smp_edge_ns(point) + FIRST_SHIFT_NS + point * SHIFT_STEP_NS
        begin = whole.point_start_ns(point) + 1.0 * whole.TICK_NS
        end = whole.point_start_ns(point) + 20.5 * whole.TICK_NS
        if point == 0:
            rows.append((0.0, level + sign * SLOPE_V_PER_NS * (begin - crossing)))
        for moment in (begin, end):
            rows.append((moment, level + sign * SLOPE_V_PER_NS * (moment - crossing)))
    body = " ".join(f"{t:.4f}n {v:.6f}" for t, v in rows)
    return f"vsig vin_src 0 pwl({body})"


def sine_source():
    """Return the -1 dBFS sine, aligned so that point p sits at phase 2 pi p / 16."""
    phase_zero = whole.smp_edge_ns(0) + NOMINAL_APERTURE_NS
    phase_deg = -360.0 * FREQUENCY * phase_zero * 1e-9
    return f"vsig vin_src 0 sin(0.6 {AMPLITUDE:.6f} {FREQUENCY:.6g} 0 0 {phase_deg:.6f})"


def stored_bits(folder, points):
    log = cosimlog.read_log(Path(folder) / "events.txt")
    if log.memory is None or log.points != points:
        raise whole.SimulationError(f"no stored memory of {points} points in {folder}")
    for point in range(points):
        edge = log.smp_falls[point] if point < len(log.smp_falls) else None
        if edge is None or abs(edge - whole.smp_edge_ns(point)) > 0.02:
            raise whole.SimulationError(f"smp edge of point {point} is not where the stimulus expects it")
    return log.memory


def point_means(times, values, points):
    """Return the time-weighted mean of vref over each point."""
    means = []
    for point in range(points):
        begin = whole.point_start_ns(point)
        end = whole.point_start_ns(point + 1)
        area = 0.0
        span = 0.0
        for index in range(1, len(times)):
            left = max(times[index - 1], begin)
            right = min(times[index], end)
            if right <= left:
                continue
            area += 0.5 * (values[index - 1] + values[index]) * (right - left)
            span += right - left
        if span < 0.9 * whole.POINT_NS:
            raise whole.SimulationError(f"vref does not cover point {point}")
        means.append(area / span)
    return means


def read_vref(folder):
    """Return (times in ns, vref) from waves.txt."""
    times, values = [], []
    with open(Path(folder) / "waves.txt") as handle:
        for line in handle:
            fields = line.split()
            try:
                times.append(float(fields[0]) * 1e9)
                values.append(float(fields[1]))
            except (ValueError, IndexError):
                raise whole.SimulationError(f"cannot read '{line.strip()}' in {folder}/waves.txt")
    if len(times) < 10:
        raise whole.SimulationError(f"no vref samples in {folder}")
    return times, values


def instants(times, values, point):
    """Return vref of a point at its quiet tick 13, just after its smp edge and just after its latch edge.

    Tick 13 is twelve ticks after the ph1 kick and before the ph1-fall and ph2 kicks.
    """
    quiet = decide.value_at(times, values, whole.point_start_ns(point) + 13 * whole.TICK_NS)
    at_smp = decide.value_at(times, values, whole.smp_edge_ns(point) + 0.5)
    at_latch = decide.value_at(times, values, whole.point_start_ns(point) + 19 * whole.TICK_NS + 0.2)
    return quiet, at_smp, at_latch


def worst_errors(times, values, points, level=None):
    """Return the largest vref error (V) at the smp edge and at the latch edge.

    Each error is taken against the level, or without one against vref at the
    quiet tick of the same point.
    """
    worst_smp = 0.0
    worst_latch = 0.0
    for point in range(points):
        quiet, at_smp, at_latch = instants(times, values, point)
        reference = quiet if level is None else level
        worst_smp = max(worst_smp, abs(at_smp - reference))
        worst_latch = max(worst_latch, abs(at_latch - reference))
    return worst_smp, worst_latch


def kick_residuals(times, values, points):
    return worst_errors(times, values, points)


def level_errors(times, values, points, level):
    return worst_errors(times, values, points, level)


def main(codes=SINE_CODES):
    settings = whole.environment()
    run_dir = Path(settings["SIGNOFF_DIR"])
    saves = ["v(vref)", "v(vin)"] + whole.phase_saves()
    jobs = []

    # ramps at the sine's peak slope
    ramp_stop = whole.point_start_ns(RAMP_POINTS) + 6 * whole.TICK_NS
    for name, rising in (("ramp_rise", True), ("ramp_fall", False)):
        text = whole.deck(f"* skimpass proof {name}", settings, ramp_source(rising),
                          RAMP_POINTS, ramp_stop, RAMP_CODE, saves)
        jobs.append((run_dir / name, text, f"{RAMP_POINTS} {RAMP_CODE} {RAMP_CODE} 0"))

    # one pass at each preset code
    sine_stop = whole.point_start_ns(SINE_POINTS) + 6 * whole.TICK_NS
    for code in codes:
        text = whole.deck(f"* skimpass proof code {code}", settings, sine_source(),
                          SINE_POINTS, sine_stop, code, saves)
        jobs.append((run_dir / f"sine_{code}", text, f"{SINE_POINTS} {code} {code} 0"))

    print(f"proof: {len(jobs)} runs at {settings['SIGNOFF_CORNER']}", flush=True)
    results = whole.run_many(jobs)
    off_grid = 0
    reversals = 0
    vdd = float(settings["SIGNOFF_VDD"])
    for folder, cpu in results:
        edges, missed, reversed_steps = whole.check_edges(folder, len(saves), 3, vdd)
        print(f"proof: {folder.name} took {cpu:.1f} s of CPU, {edges} phase and latch edges, "
              f"{missed} off the tick grid, {reversed_steps} time reversals", flush=True)
        off_grid += missed
        reversals += reversed_steps
    print(f"phase_edges_off_grid = {off_grid}")
    print(f"time_reversals = {reversals}")

    # aperture delay and trip offset
    rise_bits = stored_bits(run_dir / "ramp_rise", RAMP_POINTS)
    fall_bits = stored_bits(run_dir / "ramp_fall", RAMP_POINTS)
    print("proof: rising ramp bits  " + "".join(map(str, rise_bits)))
    print("proof: falling ramp bits " + "".join(map(str, fall_bits)))
    delay, offset = aperture.aperture(rise_bits, fall_bits, FIRST_SHIFT_NS, SHIFT_STEP_NS, SLOPE_V_PER_NS)
    print(f"aperture_ns = {delay:.4f}")
    print(f"trip_offset_mv = {offset * 1e3:.4f}")
    if not WINDOW_NS[0] <= delay <= WINDOW_NS[1]:
        print(f"proof: aperture {delay:.2f} ns lies outside {WINDOW_NS[0]} to {WINDOW_NS[1]} ns "
              "of the smp edge, so every bit is counted wrong")

    # stored bits against the ideal comparison at the measured aperture
    total = 0
    worst_drift = 0.0
    worst_smp = 0.0
    worst_latch = 0.0
    worst_kick = 0.0
    shift = 2 * math.pi * FREQUENCY * (delay - NOMINAL_APERTURE_NS) * 1e-9
    ideal = proofcheck.sine_points(SINE_POINTS, 0.6, AMPLITUDE, shift)
    for code in codes:
        folder = run_dir / f"sine_{code}"
        stored = stored_bits(folder, SINE_POINTS)
        level = proofcheck.code_level(code)
        if WINDOW_NS[0] <= delay <= WINDOW_NS[1]:
            errors, counted, wrong = proofcheck.bit_errors(stored, ideal, level, LSB)
        else:
            errors, counted, wrong = SINE_POINTS, SINE_POINTS, list(range(SINE_POINTS))
        expected = "".join("1" if value > level else "0" for value in ideal)
        print(f"proof: code {code} stored {''.join(map(str, stored))} ideal {expected} "
              f"counted {counted} wrong {wrong}")
        times, values = read_vref(folder)
        means = point_means(times, values, SINE_POINTS)
        drift = means[-1] - means[0]
        error_smp, error_latch = level_errors(times, values, SINE_POINTS, level)
        print(f"proof: code {code} vref within {error_smp * 1e3:.3f} mV of the level at the smp edges "
              f"and {error_latch * 1e3:.3f} mV at the latch edges, drift {drift * 1e3:+.3f} mV over the pass")
        worst_smp = max(worst_smp, error_smp)
        worst_latch = max(worst_latch, error_latch)
        kick_smp, kick_latch = kick_residuals(times, values, SINE_POINTS)
        print(f"proof: code {code} kick residual {kick_smp * 1e3:.3f} mV at smp, "
              f"{kick_latch * 1e3:.3f} mV at the latch edge")
        worst_kick = max(worst_kick, kick_smp, kick_latch)
        worst_drift = max(worst_drift, abs(drift))
        total += errors
    print(f"vref_error_smp_mv = {worst_smp * 1e3:.4f}")
    print(f"vref_error_latch_mv = {worst_latch * 1e3:.4f}")
    print(f"vref_drift_mv = {worst_drift * 1e3:.4f}")
    print(f"kick_mv = {worst_kick * 1e3:.4f}")
    print(f"bit_errors = {total}")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=int, nargs="+", default=list(SINE_CODES),
                        help="preset codes of the sine passes (the sign-off runs all three)")
    arguments = parser.parse_args()
    if not set(arguments.codes) <= set(SINE_CODES):
        parser.error(f"the codes must be among {list(SINE_CODES)}")
    try:
        sys.exit(main(tuple(arguments.codes)))
    except (whole.SimulationError, ValueError, OSError) as error:
        print(f"proof: {error}")
        sys.exit(1)
