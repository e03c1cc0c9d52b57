"""Stimulus and parsing helpers of the comparator benches."""

import re
from pathlib import Path

import pytest

from benches import corebench, overdrive, whole
from benches.noise import figures
from tools import spicenet, tripsearch

CASES = Path(__file__).resolve().parent / "cases"
FLAT = (CASES / "core_flat.spice").read_text()
SCHEMATIC = (CASES / "core_schematic.spice").read_text()


def pwl(text, name):
    body = re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    values = [float(token.rstrip("n")) for token in body]
    return list(zip(values[0::2], values[1::2]))


def value_at(rows, moment):
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return rows[-1][1]


def test_search_reads_each_decision_before_the_next_track():
    print("corebench: search captures fall between the latch edge and the next ph1 rise")
    text = corebench.search_lines(corebench.SEARCH_STEPS, 6, 8, 1.2)
    for k in range(1, 7):
        rows = pwl(text, f"vsearch_clk{k}")
        moment = next(t for t, v in rows if v > 0.5)
        point = corebench.LEAD_POINTS + k
        assert corebench.latch_edge_ns(point - 1) + 2.5 < moment < corebench.point_ns(point, 1)
    # one flip-flop pair and one term per capture, with the step of that capture
    assert len(re.findall(r"^asearch_q\d+ dout_d", text, re.MULTILINE)) == 6
    assert "0.001*(v(search_a1) - 2*v(search_q1))" in text
    assert "0.00003125*(v(search_a6)" in text.replace("3.125e-05", "0.00003125")
    assert "search_a7" not in text


def test_vref_is_held_at_each_quiet_tick_of_the_search_alone():
    text = corebench.search_lines(corebench.SEARCH_STEPS, 6, 9, 1.2)
    gate = pwl(text, "vsearch_gate")
    for point in range(corebench.LEAD_POINTS + 6):
        quiet = corebench.point_ns(point, corebench.QUIET_TICK)
        assert value_at(gate, quiet - 0.5) == pytest.approx(1.0)
        assert value_at(gate, quiet + 0.2) == pytest.approx(0.0)
        # open through the smp edge and the decision
        assert value_at(gate, corebench.smp_edge_ns(point)) == pytest.approx(0.0)
        assert value_at(gate, corebench.latch_edge_ns(point)) == pytest.approx(0.0)
    # the hold keeps the last search point's vref through the points that follow
    for point in (7, 8):
        assert value_at(gate, corebench.point_ns(point, corebench.QUIET_TICK) - 0.2) == pytest.approx(0.0)


LEVEL, PROBE, AIMED = corebench.LEVEL, corebench.PROBE, corebench.AIMED


def test_pattern_follows_the_search():
    print("corebench: a probe and its aimed repeat follow the search at an absolute level")
    after = [(LEVEL, 1.0), (PROBE, -0.001), (LEVEL, 1.0), (AIMED, -0.001)]
    text = corebench.search_lines(corebench.SEARCH_STEPS, 6, 11, 1.2, after)
    weight = pwl(text, "vsearch_weight")
    pattern = pwl(text, "vsearch_pattern")
    aim = pwl(text, "vsearch_aim3")
    first = corebench.LEAD_POINTS + 6
    middle = [corebench.point_ns(first + index, corebench.QUIET_TICK) for index in range(4)]
    assert [value_at(weight, moment) for moment in middle] == pytest.approx([0.0, 1.0, 0.0, 1.0])
    assert [value_at(pattern, moment) for moment in middle] == pytest.approx([1.0, -0.001, 1.0, -0.001])
    assert [value_at(aim, moment) for moment in middle] == pytest.approx([0.0, 0.0, 0.0, 1.0])
    assert value_at(weight, corebench.point_ns(first - 1, 13)) == pytest.approx(1.0)
    assert value_at(pattern, corebench.point_ns(first - 1, 13)) == pytest.approx(0.0)

    # the holds close at the smp and latch edges of the last search point and of the probe
    for name, edge in [("vsearch_last_smp_gate", corebench.smp_edge_ns(first - 1)),
                       ("vsearch_last_latch_gate", corebench.latch_edge_ns(first - 1)),
                       ("vsearch_probe3_smp_gate", corebench.smp_edge_ns(first + 1)),
                       ("vsearch_probe3_latch_gate", corebench.latch_edge_ns(first + 1))]:
        gate = pwl(text, name)
        assert value_at(gate, edge - 0.2) == pytest.approx(1.0)
        assert value_at(gate, edge + 0.01) == pytest.approx(0.0)
        assert value_at(gate, edge - 1.0) == pytest.approx(0.0)
    assert ("v(search_aim3) * 0.5 * (v(search_probe3_smp) + v(search_probe3_latch) - "
            "v(search_last_smp) - v(search_last_latch))") in text


def test_bad_patterns_fail():
    with pytest.raises(ValueError):
        corebench.search_lines(corebench.SEARCH_STEPS, 7, 10, 1.2)
    with pytest.raises(ValueError, match="no probe"):
        corebench.search_lines(corebench.SEARCH_STEPS, 6, 9, 1.2, [(LEVEL, 1.0), (AIMED, -0.001)])
    with pytest.raises(ValueError, match="no probe"):
        corebench.search_lines(corebench.SEARCH_STEPS, 6, 11, 1.2,
                               [(LEVEL, 1.0), (PROBE, 0.001), (LEVEL, 1.0), (AIMED, -0.001)])
    with pytest.raises(ValueError, match="unknown"):
        corebench.search_lines(corebench.SEARCH_STEPS, 6, 8, 1.2, [(True, 0.001)])


def synthetic_run(trip, vref, points, vdd=1.2, kick=0.0, slow=()):
    """Return waveforms of an ideal search: latch pulses, dout, vref and vin on a 0.1 ns grid,
    with one more point, as a run stops after the last read."""
    times, latch, dout, vref_wave, vin_wave = [], [], [], [], []
    level, bit = 0.0, 0
    decisions = []
    steps = corebench.SEARCH_STEPS
    new_bit = 0
    for point in range(points + 1):
        index = point - corebench.LEAD_POINTS
        # a slow decision settles at the next point's start, after the window and before the read
        bit = new_bit
        new_bit = 1 if corebench.SEARCH_GUESS + level > trip else 0
        if 0 <= index < len(steps):
            decisions.append(new_bit)
        for tenth in range(500):
            moment = corebench.point_ns(point) + tenth * 0.1
            tick = tenth * 0.1 / whole.TICK_NS
            times.append(moment * 1e-9)
            latch.append(vdd if tick >= 19 else 0.0)
            if tick >= 19.2 and point not in slow:
                bit = new_bit
            dout.append(vdd * bit)
            vref_now = vref + (kick if tick >= 16 else 0.0)
            vref_wave.append(vref_now)
            vin_wave.append(vref + corebench.SEARCH_GUESS + level)
        if 0 <= index < len(steps) - 1:
            level -= steps[index] if new_bit else -steps[index]
    return times, latch, dout, vref_wave, vin_wave, decisions


@pytest.mark.parametrize("trip", [0.00213, -0.0002])
def test_search_measures_the_trip_against_quiet_vref(trip):
    print(f"corebench: trip {trip * 1e3:+.2f} mV recovered past a 2 mV kick after the quiet tick")
    points = corebench.LEAD_POINTS + len(corebench.SEARCH_STEPS)
    times, latch, dout, vref, vin, registered = synthetic_run(trip, 0.598, points, kick=0.002)
    search = corebench.Search("synthetic", 128, times, latch, dout, vref, vin, 1.2, points, registered)
    assert search.vref[1] == pytest.approx(0.598)
    assert search.trip(len(corebench.SEARCH_STEPS)) == pytest.approx(trip, abs=0.00004)
    # the kick from tick 16 on reaches the latch edge but not the smp edge, so the effective
    # trip sits half the kick below the quiet one
    effective = search.effective_trip(len(corebench.SEARCH_STEPS))
    assert effective == pytest.approx(trip - 0.001, abs=0.00004)
    assert search.effective(1) == pytest.approx(search.difference(1) - 0.001, abs=1e-9)


def test_late_decision_counts_as_read_and_is_listed():
    points = corebench.LEAD_POINTS + len(corebench.SEARCH_STEPS)
    times, latch, dout, vref, vin, registered = synthetic_run(0.00113, 0.6, points, slow=(2,))
    search = corebench.Search("synthetic", 128, times, latch, dout, vref, vin, 1.2, points, registered)
    assert search.late(len(corebench.SEARCH_STEPS)) == [2]
    assert search.trip(len(corebench.SEARCH_STEPS)) == pytest.approx(0.00113, abs=0.00004)
    assert corebench.level_bit(0.6, 1.2) is None


def test_search_with_a_misread_decision_fails():
    points = corebench.LEAD_POINTS + len(corebench.SEARCH_STEPS)
    times, latch, dout, vref, vin, registered = synthetic_run(0.0011, 0.6, points)
    # move the input of point 3 as if the search source had read the other decision
    start, stop = corebench.point_ns(3) * 1e-9, corebench.point_ns(4) * 1e-9
    moved = [value + 0.004 if start <= moment < stop else value for moment, value in zip(times, vin)]
    search = corebench.Search("synthetic", 128, times, latch, dout, vref, moved, 1.2, points, registered)
    with pytest.raises(whole.SimulationError, match="decision"):
        search.trip(len(corebench.SEARCH_STEPS))
    # a register that disagrees with a settled dout, or one that is missing, fails too
    flipped = list(registered)
    flipped[3] = 1 - flipped[3]
    search = corebench.Search("synthetic", 128, times, latch, dout, vref, vin, 1.2, points, flipped)
    with pytest.raises(whole.SimulationError, match="dout held"):
        search.trip(len(corebench.SEARCH_STEPS))
    search = corebench.Search("synthetic", 128, times, latch, dout, vref, vin, 1.2, points,
                              registered[:-1] + [None])
    with pytest.raises(whole.SimulationError, match="registered no decision"):
        search.trip(len(corebench.SEARCH_STEPS))


def write_netlist(path, names):
    path.write_text("".join(f".subckt {name} a b\n.ends\n" for name in names))
    return {"SIGNOFF_NETLIST": str(path)}


def test_netlist_of_every_drawn_cell_gets_the_upper_level(tmp_path):
    print("whole: a netlist of the drawn cells gets the skimpass level alone")
    lines = whole.netlist_includes(write_netlist(tmp_path / "all.spice", whole.DRAWN_CELLS)).splitlines()
    assert lines == [f".include {tmp_path / 'all.spice'}",
                     f".include {whole.UPPER_LEVELS['skimpass']}"]


def test_netlist_missing_a_drawn_cell_or_hidden_by_a_copy_fails(tmp_path, monkeypatch):
    with pytest.raises(whole.SimulationError, match="defines no subcircuit core"):
        whole.netlist_includes(write_netlist(tmp_path / "bias.spice", ["bias", "reference", "lshv"]))
    with pytest.raises(whole.SimulationError, match="defines no subcircuit reference"):
        whole.netlist_includes(write_netlist(tmp_path / "core.spice", ["core", "bias", "lshv"]))
    second = tmp_path / "upper.spice"
    second.write_text(".subckt reference a\n.ends\n.subckt skimpass a\n.ends\n")
    monkeypatch.setattr(whole, "UPPER_LEVELS", {"skimpass": second})
    with pytest.raises(whole.SimulationError, match="hide"):
        whole.netlist_includes(write_netlist(tmp_path / "all.spice", whole.DRAWN_CELLS))
    monkeypatch.setattr(whole, "UPPER_LEVELS", {"skimpass": tmp_path / "absent.spice"})
    with pytest.raises(whole.SimulationError, match="missing"):
        whole.netlist_includes(write_netlist(tmp_path / "all.spice", whole.DRAWN_CELLS))


def test_real_upper_levels_define_no_core():
    for name, path in whole.UPPER_LEVELS.items():
        assert spicenet.defined_names(path) == {name}


def test_switches_found_in_the_schematic():
    found = overdrive.switches(SCHEMATIC, SCHEMATIC)
    assert found == [("xscin.xm1", "ph1"), ("xscin.xm3", "ph2"), ("xscin.xm5", "smp"),
                     ("xoos1.xm1", "rst2"), ("xoos2.xm1", "rst3")]


def test_switches_found_in_a_flat_extraction():
    print("overdrive: every finger of a flat core, gates on ports or renamed inner nets")
    found = overdrive.switches(FLAT, SCHEMATIC)
    assert found == [("x0", "ph1"), ("x1", "ph1"), ("x2", "ph2"), ("x3", "smp"),
                     ("x4", "rst2"), ("x5", "rst3")]


def test_switch_with_an_unknown_gate_or_no_switch_fails():
    bad = FLAT.replace("X3 vcm smp topp", "X3 vcm xpre1_tail topp")
    with pytest.raises(ValueError, match="no switch phase"):
        overdrive.switches(bad, SCHEMATIC)
    with pytest.raises(ValueError, match="no sg13_hv_nmos"):
        overdrive.switches(".subckt core a b\nX0 a b vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n", SCHEMATIC)
    with pytest.raises(ValueError, match="no subcircuit core"):
        overdrive.switches(".subckt preamp a b\n.ends\n", SCHEMATIC)


def test_figures_missing_or_garbled_fail(tmp_path):
    (tmp_path / "run.log").write_text("alpha = 0.85\nbeta = nan garbage\ngamma = \n")
    assert figures(tmp_path, ["alpha"]) == {"alpha": 0.85}
    with pytest.raises(whole.SimulationError):
        figures(tmp_path, ["alpha", "delta"])
    with pytest.raises(whole.SimulationError):
        figures(tmp_path, ["gamma"])
    with pytest.raises(whole.SimulationError):
        figures(tmp_path, ["beta"])


def test_core_source_tells_schematic_from_extraction(tmp_path):
    for name, text, want in (("flat", FLAT, "extracted layout"), ("tree", SCHEMATIC, "schematic")):
        (tmp_path / f"{name}.spice").write_text(text)
        assert corebench.core_source({"SIGNOFF_NETLIST": str(tmp_path / f"{name}.spice")}) == want
    (tmp_path / "none.spice").write_text(".subckt bias a\n.ends\n")
    with pytest.raises(whole.SimulationError):
        corebench.core_source({"SIGNOFF_NETLIST": str(tmp_path / "none.spice")})


def rhigh_chain(nets):
    return "".join(f"XR{index} {first} {second} vss rhigh w=0.5u l=30u\n"
                   for index, (first, second) in enumerate(zip(nets, nets[1:])))


def test_filter_joints_are_the_schematic_nets():
    text = (Path(__file__).resolve().parent.parent / "cells" / "reffilt.sch").read_text()
    assert set(re.findall(r"lab=(r[12][a-z])\}", text)) == set(whole.FILTER_JOINTS)
    assert len(whole.FILTER_JOINTS) == 18


def test_filter_nodes_follow_the_netlist(tmp_path):
    print("whole: filter nodes are xfilt.mid and xfilt.r1a in the schematic, xfilt_mid and xfilt_r1a in the extraction")
    joints = whole.FILTER_JOINTS
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt reference pwm vref vss\nxfilt square filtered vss reffilt\n.ends\n"
                         ".subckt reffilt in out vss\n" + rhigh_chain(["in", *joints[:3], "mid", *joints[3:], "out"])
                         + ".ends\n")
    flat = tmp_path / "flat.spice"
    inner = [f"xfilt_{joint}" for joint in joints]
    flat.write_text(".subckt reference pwm vref vss\n"
                    + rhigh_chain(["square", *inner[:3], "xfilt_mid", *inner[3:], "filtered"]) + ".ends\n")
    assert whole.filter_node({"SIGNOFF_NETLIST": str(schematic)}) == "xfilt.mid"
    assert whole.filter_node({"SIGNOFF_NETLIST": str(flat)}) == "xfilt_mid"

    # ic on mid and filtered, a nodeset on square and every joint
    lines = whole.preset_lines(0.6, {"SIGNOFF_NETLIST": str(flat)}).splitlines()
    assert lines[:3] == [".ic v(xdut.xref.xfilt_mid)=0.600000", ".ic v(xdut.xref.filtered)=0.600000",
                         ".nodeset v(xdut.xref.square)=0.600000"]
    assert lines[3:] == [f".nodeset v(xdut.xref.xfilt_{joint})=0.600000" for joint in joints]
    lines = whole.preset_lines(0.25, {"SIGNOFF_NETLIST": str(schematic)}, "xref").splitlines()
    assert lines[0] == ".ic v(xref.xfilt.mid)=0.250000"
    assert lines[-1] == ".nodeset v(xref.xfilt.r2o)=0.250000"

    # refuse an extraction without the joint labels, and a netlist without the reference
    flat.write_text(".subckt reference pwm vref vss\n" + rhigh_chain(["square", "net_1", "xfilt_mid", "filtered"])
                    + ".ends\n")
    with pytest.raises(whole.SimulationError, match="no net xfilt_r1a, xfilt_r1b"):
        whole.preset_lines(0.6, {"SIGNOFF_NETLIST": str(flat)})
    with pytest.raises(whole.SimulationError, match="no subcircuit reference"):
        whole.filter_node({"SIGNOFF_NETLIST": str(write_netlist(tmp_path / "core.spice", ["core"])["SIGNOFF_NETLIST"])})


def test_a_stalled_run_is_retried_once_at_a_tighter_tolerance(monkeypatch, tmp_path):
    print("whole: a run that stalls is run once more at reltol=1e-4")
    decks = []

    def stalls(times):
        def run(folder, text, config, timeout_s, expect):
            decks.append(text)
            if len(decks) <= times:
                raise whole.StepError("time step too small")
            return folder, 1.0
        return run

    text = "* deck\n.option method=gear\n.end\n"
    monkeypatch.setattr(whole, "run_once", stalls(1))
    assert whole.run_one(tmp_path, text, None, 10) == (tmp_path, 1.0)
    assert [line for deck in decks for line in deck.splitlines() if line.startswith(".option")] == [
        ".option method=gear", ".option method=gear reltol=1e-4"]
    decks.clear()
    monkeypatch.setattr(whole, "run_once", stalls(2))
    with pytest.raises(whole.SimulationError, match="also with reltol=1e-4"):
        whole.run_one(tmp_path, text, None, 10)
    assert len(decks) == 2


@pytest.mark.parametrize("trip", [-0.00025, 0.00071, 0.0016, 0.00345])
def test_offset_search_brackets_the_trip_within_a_sixteenth_of_a_millivolt(trip):
    print(f"corebench: five offset decisions place a trip at {trip * 1e3:+.2f} mV")
    steps = corebench.OFFSET_STEPS
    level, differences, bits = 0.0, [], []
    for step in steps:
        difference = corebench.SEARCH_GUESS + level
        bit = 1 if difference > trip else 0
        differences.append(difference)
        bits.append(bit)
        level = tripsearch.next_level(level, step, bit)
    tripsearch.check_path([value - corebench.SEARCH_GUESS for value in differences], bits, steps)
    assert tripsearch.trip(differences, bits, 1e-9) == pytest.approx(trip, abs=0.0000625)


def test_offset_search_fails_outside_its_range():
    steps = corebench.OFFSET_STEPS
    reach = sum(steps[:-1])
    differences = [corebench.SEARCH_GUESS - sum(steps[:index]) for index in range(len(steps))]
    assert differences[-1] == pytest.approx(corebench.SEARCH_GUESS - reach)
    with pytest.raises(ValueError, match="below"):
        tripsearch.trip(differences, [1] * len(steps), 1e-9)
