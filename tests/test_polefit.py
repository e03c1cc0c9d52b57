"""Known answers for the two-pole fit of the filter step."""

import math

import pytest

from tools import polefit

RATIO = 0.2
REFFILT = """.subckt reffilt in out vss
XR1 in mid vss rhigh w=0.5e-6 l=30.39e-6 m=1 b=3
XC1 mid vss cap_cmim w=81.6e-6 l=81.6e-6 m=1
XR2 mid out vss rhigh w=0.5e-6 l=50.8e-6 m=1 b=11
XC2 out vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
XC3 mid vss cparasitic C=20f
.ends
"""


def record(tau1, tau2, count=400, span=60e-6):
    times = [span * (index + 1) / count for index in range(count)]
    p1, p2 = polefit.poles(tau1, tau2, RATIO)
    output = [polefit.step_response(p1, p2, moment) for moment in times]
    mid = [polefit.mid_response(tau1, tau2, RATIO, moment) for moment in times]
    return times, output, mid


def test_step_response_matches_a_direct_integration():
    print("polefit: the two-pole formulas agree with an Euler run of the RC ladder")
    tau1, tau2 = 2e-6, 6e-6
    first = second = 0.0
    step = 1e-9
    p1, p2 = polefit.poles(tau1, tau2, RATIO)
    for index in range(1, 10001):
        first, second = (first + step * ((1 - first) / tau1 - RATIO * (first - second) / tau2),
                         second + step * (first - second) / tau2)
    assert second == pytest.approx(polefit.step_response(p1, p2, 10e-6), abs=1e-3)
    assert first == pytest.approx(polefit.mid_response(tau1, tau2, RATIO, 10e-6), abs=1e-3)
    # the settled value is the step, and nothing moves before it
    assert polefit.step_response(p1, p2, 1e-3) == pytest.approx(1.0)
    assert polefit.step_response(p1, p2, -1e-6) == 0.0


def test_fit_recovers_the_poles():
    print("polefit: poles of 4 us and 4 us time constants come back from a clean step")
    times, output, _ = record(4e-6, 4e-6)
    p1, p2, misfit = polefit.fit_poles(times, output)
    want = polefit.poles(4e-6, 4e-6, RATIO)
    assert (p1, p2) == pytest.approx(want, rel=1e-5)
    assert misfit < 1e-8


def test_a_delayed_step_fits_poorly():
    times, output, _ = record(4e-6, 4e-6)
    p1, p2 = polefit.poles(4e-6, 4e-6, RATIO)
    delayed = [polefit.step_response(p1, p2, moment - 1e-6) for moment in times]
    assert polefit.fit_poles(times, delayed)[2] > 1e-3


def test_both_solutions_give_the_poles_and_the_first_node_picks_one():
    print("polefit: 4 us and 4 us or 3.33 us and 4.8 us give the same poles; the first node decides")
    p1, p2 = polefit.poles(4e-6, 4e-6, RATIO)
    pairs = polefit.time_constants(p1, p2, RATIO)
    flat = [value for pair in sorted(pairs) for value in pair]
    assert flat == pytest.approx([10e-6 / 3, 4.8e-6, 4e-6, 4e-6], rel=1e-9)
    for tau1, tau2 in pairs:
        assert polefit.poles(tau1, tau2, RATIO) == pytest.approx((p1, p2), rel=1e-9)
    times, _, mid = record(4e-6, 4e-6)
    chosen, errors = polefit.choose_time_constants(pairs, RATIO, times, mid)
    assert chosen == pytest.approx((4e-6, 4e-6), rel=1e-9)
    # the other order of the pairs picks the same one
    assert polefit.choose_time_constants(pairs[::-1], RATIO, times, mid)[0] == pytest.approx(chosen)
    times, _, mid = record(10e-6 / 3, 4.8e-6)
    assert polefit.choose_time_constants(pairs, RATIO, times, mid)[0] == pytest.approx((10e-6 / 3, 4.8e-6))


def test_poles_that_fit_no_ladder_fail():
    with pytest.raises(ValueError, match="no RC ladder"):
        polefit.time_constants(1e5, 1.1e5, RATIO)
    with pytest.raises(ValueError):
        polefit.time_constants(-1e5, 4e5, RATIO)


def test_garbled_or_short_records_fail():
    times, output, _ = record(4e-6, 4e-6)
    with pytest.raises(ValueError):
        polefit.fit_poles(times[:10], output[:10])
    output[5] = math.nan
    with pytest.raises(ValueError, match="finite"):
        polefit.fit_poles(times, output)


def test_normalised_step_and_its_errors():
    times = [0.0, 1e-6, 2e-6, 3e-6]
    values = [0.2, 0.2, 0.6, 1.0]
    moments, normal = polefit.normalised(times, values, 1e-6, 0.2, 1.0, 4)
    assert moments == pytest.approx([0.5e-6, 1e-6, 1.5e-6, 2e-6])
    assert normal == pytest.approx([0.25, 0.5, 0.75, 1.0])
    # a falling step normalises the same way
    falling = [1.2 - value for value in values]
    assert polefit.normalised(times, falling, 1e-6, 1.0, 0.2, 4)[1] == pytest.approx(normal)
    with pytest.raises(ValueError, match="height"):
        polefit.normalised(times, values, 1e-6, 0.2, 0.2, 4)
    with pytest.raises(ValueError, match="outside"):
        polefit.normalised(times, values, 5e-6, 0.2, 1.0, 4)


def test_capacitor_ratio_from_the_netlist():
    print("polefit: C2/C1 is (36.5/81.6)^2 from the cap_cmim sizes")
    assert polefit.capacitor_ratio(REFFILT) == pytest.approx((36.5 / 81.6) ** 2)
    flipped = REFFILT.replace("XC2 out vss", "XC2 vss out")
    with pytest.raises(ValueError, match="two nets"):
        polefit.capacitor_ratio(flipped)
    with pytest.raises(ValueError, match="no subcircuit"):
        polefit.capacitor_ratio(REFFILT.replace("reffilt", "otherfilt"))


FLAT = """.subckt reference pwm vrefh vrefl vbp vref vdd vddh vss
XC1a xfilt_mid vss cap_cmim w=40.8u l=40.8u
XC1b xfilt_mid vss cap_cmim w=40.8u l=40.8u m=3
XC2 filtered vss cap_cmim w=36.5u l=36.5u
XCD vref vss cap_cmim w=36.5u l=36.5u
Cw1 filtered vss 3f
.ends
"""


def test_capacitor_ratio_of_a_flat_reference():
    print("polefit: C2/C1 of a flat reference from the units on each named plate")
    ratio = polefit.capacitor_ratio(FLAT, "reference", ("xfilt_mid", "filtered"))
    assert ratio == pytest.approx(36.5 ** 2 / (4 * 40.8 ** 2))
    assert polefit.capacitor_ratio(FLAT, "reference", ("filtered", "xfilt_mid")) == pytest.approx(1 / ratio)
    with pytest.raises(ValueError, match="no cap_cmim on mid"):
        polefit.capacitor_ratio(FLAT, "reference", ("mid", "filtered"))
