"""Controller RTL cases in Icarus."""

from benches import ctrl_cases


def test_start_and_events(tmp_path):
    print("ctrl: one-cycle start at every tick phase, held start, long wait, event width")
    assert ctrl_cases.run("tests/ctrl_start_tb.sv", tmp_path) == 0
