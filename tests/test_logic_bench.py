"""Logic bench summaries."""

import pytest

from benches import logic


def test_counts_are_read():
    print("logic: summary lines of the bench and the reset test")
    assert logic.failures_of("logic_tb: full capture checked\nlogic_tb: 3 failures\n") == 3
    assert logic.unknowns_of("reset_tb: 12 clock samples\nreset_tb: 2 unknown output bits\n") == 2


def test_missing_or_repeated_summary_fails():
    print("logic: a missing, garbled or repeated summary fails")
    with pytest.raises(logic.LogicError):
        logic.failures_of("logic_tb: full capture checked\n")
    with pytest.raises(logic.LogicError):
        logic.failures_of("logic_tb: x failures\n")
    with pytest.raises(logic.LogicError):
        logic.failures_of("logic_tb: 0 failures\nlogic_tb: 1 failures\n")
    with pytest.raises(logic.LogicError):
        logic.unknowns_of("reset_tb: unknown output bits\n")
