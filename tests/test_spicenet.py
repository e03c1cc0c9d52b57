"""Netlist reading: subcircuits, flattened instances and capacitor plates."""

from pathlib import Path

import pytest

from tools import spicenet

CASES = Path(__file__).resolve().parent / "cases"
FLAT = (CASES / "core_flat.spice").read_text()
SCHEMATIC = (CASES / "core_schematic.spice").read_text()


def test_continuation_lines_are_joined():
    print("spicenet: a '+' line belongs to the instance above it")
    cells = spicenet.subcircuits(FLAT)
    joined = [line for line in cells["core"].lines if line.startswith("X1 ")]
    assert joined and "w=2u" in joined[0]
    with pytest.raises(ValueError):
        spicenet.logical_lines("+ w=1u\n")


def test_subcircuits_with_ports():
    cells = spicenet.subcircuits(SCHEMATIC)
    assert sorted(cells) == ["core", "oos", "preamp", "scin"]
    assert cells["oos"].ports == ["inp", "inn", "outp", "outn", "rst", "vcmx", "vdd", "vss"]
    with pytest.raises(ValueError):
        spicenet.subcircuits(".subckt a x\nR1 x 0 1k\n")
    with pytest.raises(ValueError):
        spicenet.subcircuits(".ends\n")


def test_hierarchy_is_flattened_with_core_net_names():
    cells = spicenet.subcircuits(SCHEMATIC)
    found = {path: nodes for path, nodes, model, _ in spicenet.primitives(cells, "core")
             if model == "sg13_hv_nmos"}
    assert found["xscin.xm1"] == ["vin", "ph1", "xscin_botp", "vss"]
    assert found["xoos2.xm1"] == ["a3p", "rst3", "vcm3", "vss"]
    with pytest.raises(ValueError):
        list(spicenet.primitives(cells, "nocell"))


def test_port_map_names_inner_nets_as_an_extraction_does():
    aliases = spicenet.port_map(spicenet.subcircuits(SCHEMATIC), "core")
    assert aliases["xoos1_rst"] == "rst2"
    assert aliases["xoos2_rst"] == "rst3"
    assert aliases["xpre1_inp"] == "topn"


def test_plate_units_sum_each_plate():
    plates = spicenet.plate_units(SCHEMATIC, "scin")
    assert sorted(plates) == ["topn", "topp"]
    assert len(plates["topp"]) == 4
    assert plates["topp"][0] == pytest.approx((4.95e-6, 4.95e-6, 1.0))
    assert spicenet.plate_units(SCHEMATIC, "oos")["outp"] == [pytest.approx((11.5e-6, 11.5e-6, 1.0))]
    with pytest.raises(ValueError):
        spicenet.plate_units(SCHEMATIC, "preamp")
    with pytest.raises(ValueError):
        spicenet.plate_units(".subckt scin a b\nXC1 a b cap_cmim w=9.95 l=9.95\n.ends\n", "scin")


def test_numbers_with_scale():
    assert spicenet.number("9.95u") == pytest.approx(9.95e-6)
    assert spicenet.number("1.2e-5") == pytest.approx(1.2e-5)
    assert spicenet.number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        spicenet.number("abc")


def test_defined_names_follow_includes(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf a\n.ends\n")
    (tmp_path / "top.spice").write_text(".include leaf.spice\n.subckt core a\nxl a leaf\n.ends\n")
    assert spicenet.defined_names(tmp_path / "top.spice") == {"core", "leaf"}
    with pytest.raises(OSError):
        spicenet.defined_names(tmp_path / "missing.spice")
