"""Known answers for the decision measurement."""

import pytest

from tools import decide


def record(edges, toggles, vdd=1.2, step=1e-11, length=100e-9):
    """Make a latch pulse at each edge and a dout that steps at the given times."""
    times = [k * step for k in range(int(length / step))]
    latch = [vdd if any(e <= t < e + 2e-9 for e in edges) else 0.0 for t in times]
    dout = []
    level = 0.0
    events = sorted(toggles)
    for t in times:
        for moment, value in events:
            if t >= moment:
                level = value
        dout.append(level)
    return times, latch, dout


def test_known_delay_and_bits():
    print("decide: two decisions, 1.2 ns and 0.8 ns")
    edges = [20e-9, 70e-9]
    times, latch, dout = record(edges, [(21.2e-9, 1.2), (70.8e-9, 0.0)])
    result = decide.decide(times, latch, dout, 1.2, edges, 2.5e-9)
    assert result[0][0] == 1 and result[1][0] == 0
    assert result[0][1] == pytest.approx(1.2e-9, abs=2e-11)
    assert result[1][1] == pytest.approx(0.8e-9, abs=2e-11)


def test_held_bit_has_no_delay():
    edges = [20e-9, 70e-9]
    times, latch, dout = record(edges, [(21e-9, 1.2)])
    result = decide.decide(times, latch, dout, 1.2, edges, 2.5e-9)
    assert result[1] == (1, None)


def test_late_decision_is_not_seen_in_window():
    edges = [20e-9]
    times, latch, dout = record(edges, [(23.5e-9, 1.2)])
    result = decide.decide(times, latch, dout, 1.2, edges, 2e-9)
    assert result[0] == (0, None)


def test_missing_latch_edge_fails():
    times, latch, dout = record([20e-9], [])
    with pytest.raises(ValueError):
        decide.decide(times, latch, dout, 1.2, [50e-9], 2e-9)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n" * 5 + "0 1 0\n")
    with pytest.raises(ValueError):
        decide.read_table(path, 2)
    path.write_text("0 x 0 2\n" * 12)
    with pytest.raises(ValueError):
        decide.read_table(path, 2)
