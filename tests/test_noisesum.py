"""Known answers for the noise estimate."""

import math

import pytest

from tools import noisesum

def base():
    return dict(kelvin=300.0, alpha=0.8, sample_cap=150e-15, gain_a2=8.0, gain_a3=40.0,
                beta1=0.85, beta2=0.85, oos_cap=200e-15, track_o1=0.0, track_o2=0.0,
                decision_a3=0.0, reference=0.0)


def test_matched_plates_sum_the_units():
    print("noisesum: four 4.95 um units a plate make one 36.75 um^2 pair")
    unit = (4.95e-6, 4.95e-6, 1.0)
    plates = {"topp": [unit] * 4, "topn": [unit] * 4}
    picked = noisesum.matched_plates(plates, "scin")
    assert noisesum.plate_area(picked) == pytest.approx(4 * 4.95e-6 ** 2)
    assert noisesum.plate_area([(10e-6, 5e-6, 2.0)]) == pytest.approx(1e-10)


def test_unmatched_or_missing_plates_fail():
    unit = (4.95e-6, 4.95e-6, 1.0)
    with pytest.raises(ValueError):
        noisesum.matched_plates({"topp": [unit] * 4, "topn": [unit] * 3}, "scin")
    with pytest.raises(ValueError):
        noisesum.matched_plates({"topp": [unit] * 3, "topn": [unit] * 4}, "scin")
    with pytest.raises(ValueError):
        noisesum.matched_plates({"topp": [unit]}, "scin")


def decade_grid(low, high, per_decade=20):
    count = int(round(per_decade * math.log10(high / low)))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def test_band_power_of_white_and_flicker_noise():
    print("noisesum: 1 uV/rtHz from 1 MHz to 1 GHz gives 1e-3 V^2")
    frequencies = decade_grid(1e6, 1e9)
    white = [1e-6] * len(frequencies)
    assert noisesum.band_power(frequencies, white) == pytest.approx(1e-12 * (1e9 - 1e6), rel=1e-6)
    flicker = [math.sqrt(1e-10 / frequency) for frequency in frequencies]
    assert noisesum.band_power(frequencies, flicker) == pytest.approx(1e-10 * math.log(1e3), rel=1e-6)
    # a lowpass density (power falls as 1/f^2) integrates exactly on a coarse grid
    lowpass = [1e-6 * 1e6 / frequency for frequency in frequencies]
    assert noisesum.band_power(frequencies, lowpass) == pytest.approx(1e-12 * 1e12 * (1e-6 - 1e-9), rel=1e-6)


def test_band_power_with_gain_and_low_edge():
    frequencies = decade_grid(10.0, 1e9)
    white = [1e-6] * len(frequencies)
    half = [0.5] * len(frequencies)
    whole_band = noisesum.band_power(frequencies, white)
    assert noisesum.band_power(frequencies, white, half) == pytest.approx(whole_band / 4)
    upper = noisesum.band_power(frequencies, white, low=1e6)
    assert upper == pytest.approx(1e-12 * (1e9 - 1e6), rel=1e-6)
    with pytest.raises(ValueError):
        noisesum.band_power(frequencies, white, low=1.5e6)
    with pytest.raises(ValueError):
        noisesum.band_power(frequencies, [-1e-6] * len(frequencies))
    with pytest.raises(ValueError):
        noisesum.band_power(frequencies, white[:-1])


def test_same_frequencies_from_the_band_edge():
    wide = decade_grid(10.0, 1e9)
    narrow = decade_grid(1e6, 1e9)
    picked = noisesum.same_frequencies(narrow, wide, 1e6)
    assert len(picked) == len(narrow)
    assert wide[picked[0]] == pytest.approx(1e6)
    with pytest.raises(ValueError):
        noisesum.same_frequencies(decade_grid(1e6, 1e9, 10), wide, 1e6)


def test_spectrum_file_garbled_or_short_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("".join(f"{1e6 * (k + 1):.6e} {1e-8:.6e}\n" for k in range(12)))
    frequencies, values = noisesum.read_spectrum(path)
    assert len(frequencies) == 12 and values[0] == pytest.approx(1e-8)
    path.write_text("1e6 1e-8\n" * 12)
    with pytest.raises(ValueError):
        noisesum.read_spectrum(path)
    path.write_text("".join(f"{1e6 * (k + 1):.6e} nan\n" for k in range(12)))
    with pytest.raises(ValueError):
        noisesum.read_spectrum(path)
    path.write_text("1e6 1e-8\n2e6 1e-8\n")
    with pytest.raises(ValueError):
        noisesum.read_spectrum(path)


def test_ktc_known_answer():
    values = noisesum.terms(**base())
    kt = noisesum.BOLTZMANN * 300.0
    top = 150e-15 / 0.8
    assert values["ktc_top"] == pytest.approx(kt / (2 * 0.8 ** 2 * top))
    # about 0.13 mV rms for 150 fF at alpha 0.8 and 300 K
    assert math.sqrt(values["ktc_top"]) == pytest.approx(1.31e-4, rel=0.03)


def test_hot_is_noisier():
    cold = noisesum.terms(**dict(base(), kelvin=233.15))["ktc_top"]
    hot = noisesum.terms(**dict(base(), kelvin=398.15))["ktc_top"]
    assert hot / cold == pytest.approx(398.15 / 233.15)


def test_gain_refers_noise():
    one = noisesum.terms(**dict(base(), decision_a3=1e-6))["decision"]
    two = noisesum.terms(**dict(base(), decision_a3=1e-6, gain_a3=80.0))["decision"]
    assert one / two == pytest.approx(4.0)
    assert noisesum.total({"a": 9e-8, "b": 16e-8}) == pytest.approx(5e-4)


def test_negative_noise_fails():
    with pytest.raises(ValueError):
        noisesum.terms(**dict(base(), decision_a3=-1e-9))
    with pytest.raises(ValueError):
        noisesum.terms(**dict(base(), alpha=float("nan")))
