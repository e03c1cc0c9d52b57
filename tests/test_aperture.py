"""Known answers for the vernier aperture measurement."""

import pytest

from tools import aperture


def vernier_bits(delay, offset, slope, rising, first=-0.75, step=0.5, points=24):
    bits = []
    for point in range(points):
        shift = first + point * step
        seen = slope * (delay - shift) if rising else -slope * (delay - shift)
        bits.append(1 if seen > offset else 0)
    return bits


def test_known_delay_and_offset():
    print("aperture: 6.1 ns and +1.5 mV recovered from synthetic ramps")
    slope = 0.0028
    rise = vernier_bits(6.1, 0.0015, slope, True)
    fall = vernier_bits(6.1, 0.0015, slope, False)
    delay, offset = aperture.aperture(rise, fall, -0.75, 0.5, slope)
    assert delay == pytest.approx(6.1, abs=0.25)
    assert offset == pytest.approx(0.0015, abs=0.0008)


def test_offset_sign():
    slope = 0.0028
    for true_offset in (-0.002, 0.002):
        rise = vernier_bits(4.0, true_offset, slope, True)
        fall = vernier_bits(4.0, true_offset, slope, False)
        _, offset = aperture.aperture(rise, fall, -0.75, 0.5, slope)
        assert offset * true_offset > 0
        assert abs(offset) == pytest.approx(0.002, abs=0.0008)


def test_delay_twice_as_far():
    slope = 0.0028
    near = aperture.aperture(vernier_bits(3.0, 0, slope, True), vernier_bits(3.0, 0, slope, False), -0.75, 0.5, slope)[0]
    far = aperture.aperture(vernier_bits(6.0, 0, slope, True), vernier_bits(6.0, 0, slope, False), -0.75, 0.5, slope)[0]
    assert far / near == pytest.approx(2.0, rel=0.1)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        aperture.transition([1] * 24, -0.75, 0.5, rising=True)
    with pytest.raises(ValueError):
        aperture.transition([0] * 24, -0.75, 0.5, rising=False)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        aperture.transition([], 0, 0.5, rising=True)
    with pytest.raises(ValueError):
        aperture.transition([1, 2, 0], 0, 0.5, rising=True)
    with pytest.raises(ValueError):
        aperture.aperture([1, 0], [0, 1], 0, 0.5, 0.0)
