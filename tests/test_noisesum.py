"""Known answers for the noise estimate."""

import math

import pytest

from tools import noisesum

NETLIST = """.subckt scin vin vref topp topn ph1 ph2 smp vcm vss
XC1 topp botp cap_cmim w=9.95u l=9.95u m=1
.ends
.subckt oos inp inn outp outn rst vcmx vdd vss
XC1 outp inp cap_cmim w=11.5u l=11.5u m=1
.ends
"""


def base():
    return dict(kelvin=300.0, alpha=0.8, sample_cap=150e-15, gain_a2=8.0, gain_a3=40.0,
                beta1=0.85, beta2=0.85, oos_cap=200e-15, track_o1=0.0, track_o2=0.0,
                decision_a3=0.0, reference=0.0)


def test_cap_sizes():
    print("noisesum: capacitor sizes read from a netlist")
    assert noisesum.cap_size(NETLIST, "scin") == pytest.approx((9.95e-6, 9.95e-6))
    assert noisesum.cap_size(NETLIST, "oos") == pytest.approx((11.5e-6, 11.5e-6))
    with pytest.raises(ValueError):
        noisesum.cap_size(NETLIST, "preamp")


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
