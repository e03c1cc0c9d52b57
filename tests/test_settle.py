"""Known answers for the settling measurement."""

import math

import pytest

from tools import settle

LSB = 0.8 / 256


def exponential(tau, step, length=60e-6, count=6000, initial=0.6):
    times = [length * k / count for k in range(count + 1)]
    values = [initial + step * (1 - math.exp(-t / tau)) for t in times]
    return times, values


def test_single_pole_known_answer():
    print("settle: single pole of 4 us, one LSB step")
    times, values = exponential(4e-6, LSB)
    moment, final, initial = settle.settle_time(times, values, LSB / 4, 2.56e-6)
    # ln(4) tau for a quarter-LSB band
    assert moment == pytest.approx(4e-6 * math.log(4), rel=0.03)
    assert final == pytest.approx(0.6 + LSB, abs=LSB / 50)
    assert initial == pytest.approx(0.6)


def test_twice_the_time_constant():
    short = settle.settle_time(*exponential(3e-6, LSB), LSB / 4, 2.56e-6)[0]
    long = settle.settle_time(*exponential(6e-6, LSB), LSB / 4, 2.56e-6)[0]
    assert long / short == pytest.approx(2.0, rel=0.05)


def test_falling_step_same_time():
    rising = settle.settle_time(*exponential(4e-6, LSB), LSB / 4, 2.56e-6)[0]
    falling = settle.settle_time(*exponential(4e-6, -LSB), LSB / 4, 2.56e-6)[0]
    assert rising == pytest.approx(falling, rel=0.01)


def test_unsettled_record_fails():
    times, values = exponential(40e-6, LSB)
    with pytest.raises(ValueError):
        settle.settle_time(times, values, LSB / 4, 2.56e-6)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "step.dat"
    path.write_text("0 0.6\n1e-9 nan\n")
    with pytest.raises(ValueError):
        settle.read_columns(path)
    path.write_text("0 0.6\n1e-9 volts\n")
    with pytest.raises(ValueError):
        settle.read_columns(path)
    with pytest.raises(OSError):
        settle.read_columns(tmp_path / "missing.dat")
