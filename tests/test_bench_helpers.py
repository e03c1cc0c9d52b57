"""Stimulus and parsing helpers of the comparator benches."""

import re

import pytest

from benches import corebench, overdrive, whole
from benches.noise import figures

NETLIST = """.subckt scin vin vref topp topn ph1 ph2 smp vcm vss
XM1 vin ph1 botp vss sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XM5 topp smp vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
.subckt oos inp inn outp outn rst vcmx vdd vss
XM1 outp rst vcmx vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends
.subckt preamp inp inn outp outn vbn vdd vss
XM1 outn inp tail vss sg13_lv_nmos w=8u l=0.2u ng=2 m=1
.ends
"""


def pwl(text):
    body = re.search(r"pwl\((.*)\)", text).group(1).split()
    values = [float(token.rstrip("n")) for token in body]
    return list(zip(values[0::2], values[1::2]))


def test_staircase_holds_each_level_through_its_sampling_edge():
    print("corebench: staircase levels at each smp edge")
    levels = [-0.004, 0.001, 0.0025]
    points = pwl(corebench.staircase(levels, 0.6))
    for point, level in enumerate(levels):
        edge = corebench.smp_edge_ns(point)
        latch = corebench.latch_edge_ns(point)
        held = [v for t, v in points if t <= latch]
        assert held[-1] == pytest.approx(0.6 + level)
        assert max(t for t, _ in points if t <= latch) < edge


def test_switches_found_with_their_gates():
    found = overdrive.switches(NETLIST)
    assert found == [("scin", "xm1", "ph1"), ("scin", "xm5", "smp"), ("oos", "xm1", "rst")]
    with pytest.raises(ValueError):
        overdrive.switches(".subckt preamp a b\n.ends\n")


def test_figures_missing_or_garbled_fail(tmp_path):
    (tmp_path / "run.log").write_text("alpha = 0.85\nbeta = nan garbage\ngamma = \n")
    assert figures(tmp_path, ["alpha"]) == {"alpha": 0.85}
    with pytest.raises(whole.SimulationError):
        figures(tmp_path, ["alpha", "delta"])
    with pytest.raises(whole.SimulationError):
        figures(tmp_path, ["gamma"])
    with pytest.raises(whole.SimulationError):
        figures(tmp_path, ["beta"])
