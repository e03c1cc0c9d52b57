"""Known answers for the tick-grid check of co-simulated phase edges."""

import pytest

from tools import edgegrid


def ramp_wave(edge_times, width=0.05, high=1.2, stop=20.0):
    """Return a clock-like waveform that toggles at each edge time with linear edges."""
    times, values = [0.0], [0.0]
    level = 0.0
    for moment in edge_times:
        times += [moment, moment + width]
        values += [level, high - level]
        level = high - level
    times.append(stop)
    values.append(level)
    return times, values


def test_edges_are_found_at_mid_swing_with_their_direction():
    print("edgegrid: edges at 2.501, 5.001 and 7.501 ns cross mid-swing 25 ps later")
    times, values = ramp_wave([2.501, 5.001, 7.501])
    found = edgegrid.edges(times, values, 0.6)
    assert [rising for _, rising in found] == [True, False, True]
    assert [moment for moment, _ in found] == pytest.approx([2.526, 5.026, 7.526])


def test_an_early_edge_is_off_the_grid_and_signed():
    print("edgegrid: an edge 40 ps early is off the 2.5 ns grid by -0.040 ns")
    moments = [2.526, 5.026, 7.486, 10.026]
    missed = edgegrid.off_grid(moments, 2.5, 0.026, 0.01)
    assert missed == [(7.486, pytest.approx(-0.040))]
    late = edgegrid.off_grid([2.526, 5.056], 2.5, 0.026, 0.01)
    assert late == [(5.056, pytest.approx(0.030))]
    assert edgegrid.off_grid(moments[:2], 2.5, 0.026, 0.01) == []


def test_reversals_are_counted_from_the_log():
    text = ("note: one\nError: time reversal (1.2e-08->1.19e-08) in Icarus shim VPI!\n"
            "x\nError: time reversal (2e-08->1.99e-08) in Icarus shim VPI!\n")
    assert edgegrid.reversals(text) == 2
    assert edgegrid.reversals("no such line\n") == 0


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        edgegrid.edges([0.0, 1.0], [0.0], 0.6)
    with pytest.raises(ValueError, match="finite"):
        edgegrid.edges([0.0, 1.0, 2.0], [0.0, float("nan"), 1.2], 0.6)
    with pytest.raises(ValueError):
        edgegrid.off_grid([1.0], 0.0, 0.0, 0.01)
