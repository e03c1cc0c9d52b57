"""Known answers for the proof comparison."""

import math

import pytest

from tools import proofcheck


def test_code_levels():
    print("proofcheck: code levels of the duty-cycle reference")
    assert proofcheck.code_level(0) == pytest.approx(0.2)
    assert proofcheck.code_level(128) == pytest.approx(0.6)
    assert proofcheck.code_level(129) == pytest.approx(0.603125)
    with pytest.raises(ValueError):
        proofcheck.code_level(256)


def test_sine_points_zero_phase():
    values = proofcheck.sine_points(16, 0.6, 0.3565, 0.0)
    assert values[0] == pytest.approx(0.6)
    assert values[4] == pytest.approx(0.9565)
    assert values[12] == pytest.approx(0.2435)


def test_errors_counted_and_band_skipped():
    level = 0.6
    lsb = 0.8 / 256
    ideal = [0.61, 0.59, 0.6 + 0.5 * lsb, 0.7]
    assert proofcheck.bit_errors([1, 0, 0, 1], ideal, level, lsb) == (0, 3, [])
    assert proofcheck.bit_errors([0, 0, 1, 1], ideal, level, lsb) == (1, 3, [0])
    assert proofcheck.bit_errors([1, 1, 0, 0], ideal, level, lsb) == (2, 3, [1, 3])


def test_swapped_polarity_fails_every_counted_point():
    values = proofcheck.sine_points(16, 0.6, 0.3565, 0.0)
    level = proofcheck.code_level(129)
    right = [1 if v > level else 0 for v in values]
    inverted = [1 - bit for bit in right]
    errors, counted, _ = proofcheck.bit_errors(inverted, values, level, 0.8 / 256)
    assert errors == counted > 10


def test_one_point_slip_is_caught():
    values = proofcheck.sine_points(16, 0.6, 0.3565, 0.0)
    level = proofcheck.code_level(129)
    right = [1 if v > level else 0 for v in values]
    slipped = right[-1:] + right[:-1]
    errors, _, _ = proofcheck.bit_errors(slipped, values, level, 0.8 / 256)
    assert errors >= 2


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        proofcheck.bit_errors([1, 0], [0.7], 0.6, 0.003)
    with pytest.raises(ValueError):
        proofcheck.bit_errors([1, None], [0.7, 0.5], 0.6, 0.003)
    with pytest.raises(ValueError):
        proofcheck.bit_errors([1], [0.7], 0.6, 0.0)
