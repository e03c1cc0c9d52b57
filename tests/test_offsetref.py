"""Known answers for the offset without storage."""

import pytest

from tools import offsetref


def test_known_answer_and_sign():
    print("offsetref: 1 mV at preamp 1 with alpha 0.8 moves the trip by -0.625 mV")
    assert offsetref.offset_before(0.005, 0.0, 5.0, 5.0, 0.8) == pytest.approx(-0.000625)
    assert offsetref.offset_before(-0.005, 0.0, 5.0, 5.0, 0.8) == pytest.approx(0.000625)


def test_second_stage_divided_by_first_gain():
    one = offsetref.offset_before(0.0, 0.010, 5.0, 5.0, 0.8)
    two = offsetref.offset_before(0.0, 0.010, 10.0, 5.0, 0.8)
    assert one / two == pytest.approx(2.0)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        offsetref.offset_before(0.001, 0.0, 0.0, 5.0, 0.8)
    with pytest.raises(ValueError):
        offsetref.offset_before(float("nan"), 0.0, 5.0, 5.0, 0.8)
