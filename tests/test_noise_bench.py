"""The reference's share of the core's output noise, from written spectra."""

import math

import pytest

from benches import noise, whole


def grid(low, high, per_decade=20):
    count = int(round(per_decade * math.log10(high / low)))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def write(path, frequencies, values):
    path.write_text("".join(f"{f:.9e} {v:.9e}\n" for f, v in zip(frequencies, values)))


def spectra(folder, core_density, vref_density, gain):
    core = grid(noise.LOW_HZ, 1e11)
    wide = grid(noise.REFERENCE_LOW_HZ, 1e11)
    write(folder / "core_noise.txt", core, [core_density] * len(core))
    write(folder / "vref_noise.txt", wide, [vref_density] * len(wide))
    write(folder / "transfer.txt", wide, [gain] * len(wide))
    return core_density ** 2 * (1e11 - 1e6)


def test_share_of_white_vref_noise_through_a_flat_gain(tmp_path):
    print("noise: 10 nV/rtHz at vref through a gain of 5 is a quarter of 100 nV/rtHz at the core")
    total = spectra(tmp_path, 1e-7, 1e-8, 5.0)
    share = noise.reference_share(tmp_path, total)
    assert share == pytest.approx(total / 4, rel=1e-6)


def test_share_scales_with_the_gain_squared(tmp_path):
    total = spectra(tmp_path, 1e-7, 1e-8, 2.5)
    assert noise.reference_share(tmp_path, total) == pytest.approx(total / 16, rel=1e-6)


def test_share_above_the_total_or_a_wrong_total_fails(tmp_path):
    total = spectra(tmp_path, 1e-7, 1e-8, 20.0)
    with pytest.raises(whole.SimulationError, match="exceeds"):
        noise.reference_share(tmp_path, total)
    spectra(tmp_path, 1e-7, 1e-8, 5.0)
    with pytest.raises(whole.SimulationError, match="integrates"):
        noise.reference_share(tmp_path, total * 2)


def test_missing_or_misaligned_spectrum_fails(tmp_path):
    total = spectra(tmp_path, 1e-7, 1e-8, 5.0)
    write(tmp_path / "transfer.txt", grid(noise.REFERENCE_LOW_HZ, 1e11, 10), [5.0] * 81)
    with pytest.raises(whole.SimulationError):
        noise.reference_share(tmp_path, total)
    (tmp_path / "transfer.txt").unlink()
    with pytest.raises(OSError):
        noise.reference_share(tmp_path, total)


def test_holds_follow_the_floating_nodes():
    print("noise: floating nodes held in ph2 and in the rst3 track state")
    decide = noise.holds(noise.DECIDE)
    for node, level in (("topp", "vcm"), ("topn", "vcm"), ("a2p", "vcm2"), ("a3n", "vcm3")):
        assert f"xdut.xcore.{node} xdut.{level} 1g noisy=0" in decide
    track3 = noise.holds(noise.TRACK_RST3)
    assert "a2p" in track3 and "a3p" not in track3 and "topp" not in track3
    assert noise.holds(noise.TRACK_RST2) == ""
