"""Known answers for the reference's duty-cycle pattern."""

import re

import pytest

from tools import dutycycle


def pwl_rows(text):
    body = re.search(r"pwl\((.*)\)", text).group(1).split()
    values = [float(token.rstrip("n")) for token in body]
    return list(zip(values[0::2], values[1::2]))


def level_at(rows, moment):
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    raise ValueError("outside")


@pytest.mark.parametrize("code", [0, 1, 15, 16, 17, 128, 129, 200, 254, 255])
def test_low_cycles_equal_the_code(code):
    print(f"dutycycle: code {code} holds pwm low for {code} of 256 cycles")
    assert sum(dutycycle.active(code)) == code


def test_code_128_is_a_40_ns_square():
    pattern = dutycycle.active(128)
    assert pattern[:16] == [1] * 8 + [0] * 8
    assert pattern == pattern[:16] * 16


def test_extra_cycles_go_to_bit_reversed_segments():
    # code 16 * 3 + 2: segments 0 (reversed 0) and 8 (reversed 1) get a fourth cycle
    pattern = dutycycle.active(50)
    fourth = [segment for segment in range(16) if pattern[segment * 16 + 3]]
    assert fourth == [0, 8]
    assert all(pattern[segment * 16 + position] for segment in range(16) for position in range(3))


def test_code_255_has_one_high_cycle_and_code_0_none():
    assert dutycycle.active(255).count(0) == 1
    assert dutycycle.active(255).index(0) == 255
    assert sum(dutycycle.active(0)) == 0


@pytest.mark.parametrize("code", [1, 128, 255])
def test_centred_start_leaves_no_mean_offset(code):
    start = dutycycle.centred_start(code)
    assert abs(dutycycle.ripple_mean(dutycycle.active(code), code, start)) < 0.01
    # a start a quarter period away leaves a large offset at code 128
    if code == 128:
        assert start == 4
        assert abs(dutycycle.ripple_mean(dutycycle.active(code), code, 0)) == pytest.approx(2.0)


def test_pwm_source_follows_the_pattern_active_low():
    code = 128
    rows = pwl_rows(dutycycle.pwm_source("vp", "p", code, 200.0, 1.2))
    start = dutycycle.centred_start(code)
    pattern = dutycycle.active(code)
    for cycle in range(0, 80):
        want = 0.0 if pattern[(start + cycle) % 256] else 1.2
        assert level_at(rows, cycle * 2.5 + 1.25) == pytest.approx(want)
    assert rows[-1][0] >= 200.0


def test_code_0_holds_pwm_high():
    rows = pwl_rows(dutycycle.pwm_source("vp", "p", 0, 100.0, 1.08))
    assert all(value == pytest.approx(1.08) for _, value in rows)


def test_bad_code_or_timing_fails():
    with pytest.raises(ValueError):
        dutycycle.active(256)
    with pytest.raises(ValueError):
        dutycycle.active(-1)
    with pytest.raises(ValueError):
        dutycycle.active(12.5)
    with pytest.raises(ValueError):
        dutycycle.pwm_source("vp", "p", 128, 0.0, 1.2)
    with pytest.raises(ValueError):
        dutycycle.pwm_source("vp", "p", 128, 100.0, 1.2, edge_ns=3.0)
