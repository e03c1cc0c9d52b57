"""Sequencer clock gating in Icarus."""

from benches import ctrl_cases


def test_sequencer_edges_four_clocks_apart(tmp_path):
    print("ctrl: starts on every other clock and at random, sequencer edges at least four clocks apart")
    assert ctrl_cases.run("tests/ctrl_step_tb.sv", tmp_path) == 0
