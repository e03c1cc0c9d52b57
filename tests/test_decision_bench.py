"""Judging the decision pattern that follows each code's trip search."""

import pytest

from benches import corebench, decision, whole

FIRST = corebench.LEAD_POINTS + len(corebench.SEARCH_STEPS)
TRIP = 0.0012


class Record:
    """A search with chosen decisions on the pattern points."""

    def __init__(self, code, pattern, bits, delays):
        vref = 0.2 + 0.8 * code / 256
        points = FIRST + len(pattern)
        self.bits = [0] * FIRST + list(bits)
        self.delays = [None] * FIRST + list(delays)
        self.vref = [vref] * points
        self.vin = [vref] * FIRST + [vref + TRIP + volts if relative else volts
                                     for relative, volts in pattern]

    def difference(self, point):
        return self.vin[point] - self.vref[point]


def test_right_decisions_give_the_worst_small_step_delay():
    print("decision: code 128, small steps of 0.9 and 1.3 ns, full-scale steps left out")
    pattern = decision.PATTERNS[128]
    bits = [0, 1, 1, 0]
    delays = [0.3e-9, 0.9e-9, 2.2e-9, 1.3e-9]
    errors, worst = decision.judge(Record(128, pattern, bits, delays), 128, pattern, TRIP)
    assert errors == 0
    assert worst == pytest.approx(1.3)
    swapped = [delays[0], 1.3e-9, delays[2], 0.9e-9]
    assert decision.judge(Record(128, pattern, bits, swapped), 128, pattern, TRIP)[1] == pytest.approx(1.3)


def test_wrong_or_unresolved_decisions_count():
    pattern = decision.PATTERNS[0]
    # the small step below the trip must read 0 at code 0, after vin at 1.0 V read 1
    record = Record(0, pattern, [1, 1], [0.3e-9, 0.5e-9])
    assert decision.judge(record, 0, pattern, TRIP)[0] == 1
    record = Record(0, pattern, [1, None], [0.3e-9, None])
    assert decision.judge(record, 0, pattern, TRIP)[0] == 1
    record = Record(0, pattern, [1, 0], [0.3e-9, None])
    assert decision.judge(record, 0, pattern, TRIP) == (1, None)
    # a full-scale point below vref at code 255 must read 0
    pattern = decision.PATTERNS[255]
    record = Record(255, pattern, [1, 1], [0.3e-9, 0.6e-9])
    assert decision.judge(record, 255, pattern, TRIP) == (1, pytest.approx(0.6))


def test_overdrive_off_its_millivolt_fails():
    pattern = decision.PATTERNS[255]
    record = Record(255, pattern, [0, 1], [0.3e-9, 0.6e-9])
    with pytest.raises(whole.SimulationError):
        decision.judge(record, 255, pattern, TRIP + 0.0003)


def test_every_code_follows_a_full_scale_point_of_opposite_sign():
    for code, pattern in decision.PATTERNS.items():
        level = 0.2 + 0.8 * code / 256
        for (relative, volts), (next_relative, offset) in zip(pattern, pattern[1:]):
            if next_relative:
                assert not relative
                assert (volts > level) != (offset > 0)
    assert {volts for relative, volts in decision.PATTERNS[0] if not relative} == {1.0}
    assert {volts for relative, volts in decision.PATTERNS[255] if not relative} == {0.2}
