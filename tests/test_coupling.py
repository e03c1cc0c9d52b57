"""Storage node coupling read from an extracted netlist."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from tools import coupling

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* core, extracted by Magic
.subckt core a2p a2n a3p a3n vcm2 vbn o1p o1n latch vss
X0 a2p o1p cap_cmim l=11.5u w=11.5u
Cw0 a2p a2n 3.5e-15
Cw1 a2p vcm2 0.40f
Cw2 vcm2 a2n 0.30e-15
Cw3 a2n vbn 0.25e-15
Cw4 a2p vbn 0.05e-15
Cw5 vbn a2p
+ 0.05e-15
Cw6 a2p o1p 0.90e-15
Cw7 o1n a2n 0.95e-15
Cw8 a2p o1n 0.10e-15
Cw9 a2p vss 3.0e-15
Cw10 a2n vss 2.0e-15
Cw11 a3p latch 0.02e-15
Cw12 latch a3n 0.21e-15
Cw13 a3p vss 1.0e-15
Cw14 a3n vss 1.1e-15
Cw15 vss vss 5e-15
.ends core
"""


def swapped(text, first, second):
    """Return the text with two node names exchanged."""
    return text.replace(first, "@").replace(second, first).replace("@", second)


def rows(pair):
    return {row.net: (row.positive_ff, row.negative_ff) for row in pair.rows}


def test_each_node_against_each_line():
    print("coupling: a2p and a2n against vcm2, vbn and the mirrored o1p/o1n")
    a2, a3 = coupling.measure(NETLIST)
    found = rows(a2)
    assert found["vcm2"] == pytest.approx((0.40, 0.30))
    assert found["vbn"] == pytest.approx((0.10, 0.25))
    # o1p on the positive side is matched by o1n on the negative side
    assert found["o1p"] == pytest.approx((0.90, 0.95))
    assert found["o1n"] == pytest.approx((0.10, 0.0))
    assert "a2p" not in found and "a2n" not in found and "vss" not in found
    assert (a2.ground.positive_ff, a2.ground.negative_ff) == pytest.approx((3.0, 2.0))
    assert rows(a3) == {"latch": pytest.approx((0.02, 0.21))}


def test_worst_line_leaves_ground_apart():
    a2, a3 = coupling.measure(NETLIST)
    assert a2.worst().net == "vbn"
    assert a2.worst().difference_ff == pytest.approx(0.15)
    assert a2.ground.difference_ff == pytest.approx(1.0)
    pair, row = coupling.worst([a2, a3])
    assert (pair.positive, row.net) == ("a3p", "latch")
    assert row.difference_ff == pytest.approx(0.19)


@pytest.mark.parametrize("first, second", [("a2p", "a2n"), ("a3p", "a3n")])
def test_worst_is_found_whichever_node_is_larger(first, second):
    print(f"coupling: {first} and {second} exchanged")
    text = swapped(NETLIST, first, second)
    a2, a3 = coupling.measure(text)
    assert a2.worst().net == "vbn"
    assert a2.worst().difference_ff == pytest.approx(0.15)
    assert a3.worst().difference_ff == pytest.approx(0.19)
    assert coupling.worst([a2, a3])[1].difference_ff == pytest.approx(0.19)


def test_worst_pair_in_either_order():
    text = NETLIST.replace("Cw4 a2p vbn 0.05e-15", "Cw4 a2p vbn 0.45e-15")
    pairs = coupling.measure(text)
    pair, row = coupling.worst(pairs)
    assert (pair.positive, row.net) == ("a2p", "vbn")
    assert row.difference_ff == pytest.approx(0.25)
    assert coupling.worst(list(reversed(pairs)))[0].positive == "a2p"


@pytest.mark.parametrize("text", [
    "",
    ".subckt other a b\nCw0 a b 1f\n.ends\n",
    ".subckt core a2p a2n\nX0 a2p a2n cap_cmim l=1u w=1u\n.ends\n",
    NETLIST.replace("0.40f", "O.40f"),
    NETLIST.replace("Cw2 vcm2 a2n 0.30e-15", "Cw2 vcm2 a2n"),
    NETLIST.replace("0.25e-15", "-0.25e-15"),
    NETLIST.replace(".ends core\n", ""),
    NETLIST.replace("a3n", "a4n"),
])
def test_missing_or_garbled_input_raises(text):
    with pytest.raises(ValueError):
        coupling.measure(text)


def run_bench(tmp_path, netlist):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2",
               SIGNOFF_VDDH="3.3", SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "coupling.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_bench_prints_figures_and_fails_without_input(tmp_path):
    print("coupling: the command bench on a good, a missing and an empty netlist")
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST)
    result = run_bench(tmp_path, netlist)
    assert result.returncode == 0, result.stdout
    lines = result.stdout.splitlines()
    assert "a2p_vcm2_ff = 0.400" in lines
    assert "a2n_o1n_ff = 0.950" in lines
    assert "a3p_latch_ff = 0.020" not in lines
    assert "pair_mismatch_ff = 0.190" in lines
    assert run_bench(tmp_path, tmp_path / "missing.spice").returncode != 0
    netlist.write_text("")
    assert run_bench(tmp_path, netlist).returncode != 0
