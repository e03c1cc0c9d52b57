"""The proof stimulus crosses where the analysis expects it."""

import math
import re

import pytest

from benches import proof, whole


def pwl_points(text):
    body = re.search(r"pwl\((.*)\)", text).group(1).split()
    values = [float(token.rstrip("n")) for token in body]
    return list(zip(values[0::2], values[1::2]))


def value_at(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    raise ValueError("outside")


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_crosses_level_at_its_shift(rising):
    print(f"proof stimulus: {'rising' if rising else 'falling'} vernier ramp")
    points = pwl_points(proof.ramp_source(rising))
    level = 0.6
    for point in (0, 7, proof.RAMP_POINTS - 1):
        crossing = whole.smp_edge_ns(point) + proof.FIRST_SHIFT_NS + point * proof.SHIFT_STEP_NS
        assert value_at(points, crossing) == pytest.approx(level, abs=1e-6)
        later = value_at(points, crossing + 1.0) - level
        assert later == pytest.approx((1 if rising else -1) * proof.SLOPE_V_PER_NS, rel=1e-3)


def test_peak_slope_of_the_sine():
    # -1 dBFS of 0.8 V at 1.25 MHz: 2.8 mV/ns
    assert proof.SLOPE_V_PER_NS == pytest.approx(2.80e-3, rel=0.01)


def test_sine_phase_zero_at_nominal_aperture():
    text = proof.sine_source()
    fields = re.search(r"sin\((.*)\)", text).group(1).split()
    offset, amplitude, frequency, _, _, phase = (float(f) for f in fields)
    for point in (0, 3, 9):
        moment = (whole.smp_edge_ns(point) + proof.NOMINAL_APERTURE_NS) * 1e-9
        value = offset + amplitude * math.sin(2 * math.pi * frequency * moment + math.radians(phase))
        assert value == pytest.approx(0.6 + amplitude * math.sin(2 * math.pi * point / 16), abs=1e-6)


def test_kick_residual_known_answer():
    print("proof: kick residuals of a synthetic vref")
    times = [k * 0.1 for k in range(0, 10000)]
    values = []
    for t in times:
        phase = (t - whole.FIRST_EDGE_NS) % whole.POINT_NS
        # a 2 mV step at tick 13.5 that lasts past the smp edge, then 0.5 mV from tick 17
        dip = -0.002 if 13.5 * whole.TICK_NS < phase < 17 * whole.TICK_NS else 0.0
        dip += 0.0005 if phase > 17 * whole.TICK_NS else 0.0
        values.append(0.6 + dip)
    smp, latch = proof.kick_residuals(times, values, 4)
    assert smp == pytest.approx(0.002, abs=1e-6)
    assert latch == pytest.approx(0.0005, abs=1e-6)


def test_point_means_and_drift():
    times = [k * 0.1 for k in range(0, 9000)]
    # a slope of 1 mV over each 50 ns point
    values = [0.6 + 0.001 * (t - whole.FIRST_EDGE_NS) / whole.POINT_NS for t in times]
    means = proof.point_means(times, values, 4)
    assert means[0] == pytest.approx(0.6005, abs=1e-6)
    assert means[3] - means[0] == pytest.approx(0.003, abs=1e-6)
    with pytest.raises(whole.SimulationError):
        proof.point_means(times[:100], values[:100], 4)


def test_level_errors_at_the_comparator_instants():
    print("proof: vref against the code level at the smp and latch edges")
    times = [k * 0.1 for k in range(0, 10000)]
    values = []
    for t in times:
        phase = (t - whole.FIRST_EDGE_NS) % whole.POINT_NS
        # 0.3 mV below the level when quiet, a 1.5 mV kick from tick 16 on
        kick = 0.0015 if phase > 16 * whole.TICK_NS else 0.0
        values.append(0.6 - 0.0003 + kick)
    smp, latch = proof.level_errors(times, values, 4, 0.6)
    assert smp == pytest.approx(0.0003, abs=1e-7)
    assert latch == pytest.approx(0.0012, abs=1e-7)
    # the kick residual is the same kick, taken against the quiet tick instead
    assert proof.kick_residuals(times, values, 4)[1] == pytest.approx(0.0015, abs=1e-7)
    with pytest.raises(ValueError):
        proof.level_errors(times[:100], values[:100], 4, 0.6)
