"""Judging the decision pattern that follows each code's trip search."""

import pytest

from benches import corebench, decision, whole

FIRST = corebench.LEAD_POINTS + len(corebench.SEARCH_STEPS)
TRIP = 0.0012
LEVEL, PROBE, AIMED = decision.LEVEL, decision.PROBE, decision.AIMED


class Record:
    """A search with chosen decisions and effective overdrives on the pattern points."""

    def __init__(self, code, pattern, bits, delays, overdrives=None):
        vref = 0.2 + 0.8 * code / 256
        points = FIRST + len(pattern)
        overdrives = overdrives or [volts for _, volts in pattern]
        self.bits = [0] * FIRST + list(bits)
        self.delays = [None] * FIRST + list(delays)
        self.vref = [vref] * points
        self.vin = [vref] * FIRST + [volts if kind == LEVEL else vref + TRIP + overdrive
                                     for (kind, volts), overdrive in zip(pattern, overdrives)]

    def effective(self, point):
        return self.vin[point] - self.vref[point]


def test_aimed_decisions_give_the_worst_small_step_delay():
    print("decision: code 128, aimed small steps of 0.9 and 1.3 ns; probes and full-scale steps left out")
    pattern = decision.PATTERNS[128]
    bits = [0, 1, 0, 1, 1, 0, 1, 0]
    delays = [0.3e-9, 1.9e-9, 0.3e-9, 0.9e-9, 2.2e-9, 1.8e-9, 0.3e-9, 1.3e-9]
    errors, worst = decision.judge(Record(128, pattern, bits, delays), 128, pattern, TRIP)
    assert errors == 0
    assert worst == pytest.approx(1.3)
    swapped = list(delays)
    swapped[3], swapped[7] = 1.3e-9, 0.9e-9
    assert decision.judge(Record(128, pattern, bits, swapped), 128, pattern, TRIP)[1] == pytest.approx(1.3)


def test_wrong_or_unresolved_decisions_count():
    pattern = decision.PATTERNS[0]
    # the aimed step below the trip must read 0 at code 0, after vin at 1.0 V read 1
    record = Record(0, pattern, [1, 0, 1, 1], [0.3e-9, 0.5e-9, 0.3e-9, 0.5e-9])
    assert decision.judge(record, 0, pattern, TRIP)[0] == 1
    record = Record(0, pattern, [1, 0, 1, None], [0.3e-9, 0.5e-9, 0.3e-9, None])
    assert decision.judge(record, 0, pattern, TRIP)[0] == 1
    record = Record(0, pattern, [1, 0, 1, 0], [0.3e-9, 0.5e-9, 0.3e-9, None])
    assert decision.judge(record, 0, pattern, TRIP) == (1, None)
    # a probe that reads wrong is not counted, but a full-scale point below vref at code 255 is
    pattern = decision.PATTERNS[255]
    record = Record(255, pattern, [0, 0, 1, 1], [0.3e-9, 0.5e-9, 0.3e-9, 0.6e-9])
    assert decision.judge(record, 255, pattern, TRIP) == (1, pytest.approx(0.6))


@pytest.mark.parametrize("missed", [0.0012, 0.0008, -0.001])
def test_aimed_overdrive_off_its_millivolt_fails(missed):
    pattern = decision.PATTERNS[255]
    good = Record(255, pattern, [0, 1, 0, 1], [0.3e-9, 0.6e-9, 0.3e-9, 0.6e-9], [0, 0.0007, 0, 0.00095])
    assert decision.judge(good, 255, pattern, TRIP) == (0, pytest.approx(0.6))
    record = Record(255, pattern, [0, 1, 0, 1], [0.3e-9, 0.6e-9, 0.3e-9, 0.6e-9], [0, 0.001, 0, missed])
    with pytest.raises(whole.SimulationError, match="effective overdrive"):
        decision.judge(record, 255, pattern, TRIP)


def test_every_aimed_step_follows_a_full_scale_point_of_opposite_sign_and_its_probe():
    for code, pattern in decision.PATTERNS.items():
        level = 0.2 + 0.8 * code / 256
        aimed = [index for index, (kind, _) in enumerate(pattern) if kind == AIMED]
        assert aimed
        for index in aimed:
            kind, volts = pattern[index - 1]
            assert kind == LEVEL and (volts > level) != (pattern[index][1] > 0)
            assert pattern[index - 2] == (PROBE, pattern[index][1])
            assert pattern[index - 3] == pattern[index - 1]
            assert abs(pattern[index][1]) == decision.OVERDRIVE
    assert {volts for kind, volts in decision.PATTERNS[0] if kind == LEVEL} == {1.0}
    assert {volts for kind, volts in decision.PATTERNS[255] if kind == LEVEL} == {0.2}
