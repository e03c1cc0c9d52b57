"""Decks and instants of the model bench."""

import re

import pytest

from benches import corebench, model, reflevel, whole
from tools import reffit

SETTINGS = {"SIGNOFF_VDD": "1.2"}


def test_level_run_covers_whole_points():
    print("model: every point of the level run lies inside it")
    points = model.level_points()
    assert points[0] == model.LEVEL_LEAD_POINTS and len(points) == model.LEVEL_POINTS == 3
    quiet, smp, latch = model.edge_moments(points)
    assert latch[-1] * 1e9 < model.LEVEL_STOP_NS
    assert all(q < s < l for q, s, l in zip(quiet, smp, latch))
    assert (smp[0] - quiet[0]) * 1e9 == pytest.approx(2.5)
    assert (latch[0] - quiet[0]) * 1e9 == pytest.approx(15.0)


def test_static_run_covers_one_period_between_pwm_edges():
    start, stop = reflevel.START_NS, reflevel.START_NS + reffit.PERIOD_NS
    assert stop < reflevel.STOP_NS
    assert (start / reffit.CYCLE_NS) % 1 == pytest.approx(0.5)


def test_edges_are_the_smp_fall_and_the_latch_rise():
    assert model.SMP_TICK == 14 and model.LATCH_TICK == 19
    quiet, smp, latch = model.edge_moments([3])
    assert smp[0] * 1e9 == pytest.approx(corebench.smp_edge_ns(3))
    assert latch[0] * 1e9 == pytest.approx(corebench.latch_edge_ns(3))


def test_level_deck_saves_only_its_nodes(monkeypatch):
    monkeypatch.setattr(whole, "filter_node", lambda settings: "xfilt.mid")
    monkeypatch.setattr(corebench, "deck_text", lambda title, settings, vin, reference, phases, analysis, extra:
                        "\n".join([title, vin, reference, analysis]))
    text = model.level_deck(SETTINGS, 240)
    assert "vsig vin_src 0 dc 0.950000" in text
    assert re.search(r"^save v\(xdut\.xref\.filtered\) v\(vref\)$", text, re.MULTILINE)
    assert ".ic v(xdut.xref.filtered)=0.950000" in text
    # pwm is held low with the upper rail at the level
    assert "vpwm_src pwm_r 0 dc 0" in text and "vvrefh vrefh 0 0.950000" in text


def test_step_deck_switches_pwm_once(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setattr(whole, "netlist_includes", lambda settings: "* netlist")
    monkeypatch.setattr(whole, "filter_node", lambda settings: "xfilt_mid")
    text = model.step_deck({"SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(header)})
    rows = re.search(r"^vpwm pwm_r 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    assert rows == ["0", "1.2", "200n", "1.2", "200.05n", "0"]
    assert "sg13g2_buf" in text and "pulse" not in text
    assert "save v(xref.square) v(xref.xfilt_mid) v(xref.filtered)" in text


def test_a_missing_capture_module_fails_before_any_run(monkeypatch):
    monkeypatch.setattr(model, "modelcapture", None)
    monkeypatch.setattr(model, "CAPTURE_MISSING", "No module named 'tools.modelcapture'")
    with pytest.raises(whole.SimulationError, match="captures cannot run"):
        model.main()


def test_capture_figures_must_be_finite_numbers():
    assert model.finite("trip", 0.6) == 0.6
    for broken in (float("nan"), float("inf"), None, "0.6", True):
        with pytest.raises(whole.SimulationError):
            model.finite("trip", broken)
