"""Known answers for the successive-approximation trip search."""

import pytest

from tools import tripsearch

STEPS = tripsearch.halving_steps(0.002, 7)


def search(trip, guess=0.001, drift=0.0):
    """Run the search against an ideal comparator and return (differences, decisions)."""
    level = 0.0
    differences, bits = [], []
    for index in range(len(STEPS)):
        difference = guess + level + drift * index
        bit = 1 if difference > trip else 0
        differences.append(difference)
        bits.append(bit)
        level = tripsearch.next_level(level, STEPS[index], bit)
    return differences, bits


def test_steps_halve():
    assert STEPS[0] == pytest.approx(0.002)
    assert STEPS[-1] == pytest.approx(0.00003125)
    with pytest.raises(ValueError):
        tripsearch.halving_steps(0.0, 3)


@pytest.mark.parametrize("trip", [-0.0025, -0.0004, 0.0, 0.00113, 0.0021, 0.0047])
def test_trip_found_within_the_last_step(trip):
    print(f"tripsearch: trip {trip * 1e3:+.3f} mV found to 0.0625 mV")
    differences, bits = search(trip)
    low, high = tripsearch.bracket(differences, bits, 1e-4)
    assert high - low == pytest.approx(0.0000625, abs=1e-9)
    assert low <= trip < high
    assert tripsearch.trip(differences, bits, 1e-4) == pytest.approx(trip, abs=0.00004)
    tripsearch.check_path([value - 0.001 for value in differences], bits, STEPS)


def test_sign_of_the_decision_sets_the_direction():
    assert tripsearch.next_level(0.0, 0.002, 1) == pytest.approx(-0.002)
    assert tripsearch.next_level(0.0, 0.002, 0) == pytest.approx(0.002)
    with pytest.raises(ValueError):
        tripsearch.next_level(0.0, 0.002, None)


def test_bracket_picks_the_tightest_pair_in_either_order():
    differences = [0.0010, 0.0005, 0.0015, 0.0008]
    bits = [1, 0, 1, 0]
    assert tripsearch.bracket(differences, bits, 1e-4) == pytest.approx((0.0008, 0.0010))
    assert tripsearch.bracket(differences[::-1], bits[::-1], 1e-4) == pytest.approx((0.0008, 0.0010))


def test_trip_outside_the_range_fails():
    for trip in (0.0060, -0.0035):
        differences, bits = search(trip)
        with pytest.raises(ValueError, match="range"):
            tripsearch.bracket(differences, bits, 1e-4)


def test_disagreeing_decisions_fail():
    with pytest.raises(ValueError, match="disagree"):
        tripsearch.bracket([0.001, 0.0015], [1, 0], 1e-4)
    # within the tolerance, a small disagreement is accepted
    low, high = tripsearch.bracket([0.00100, 0.00105], [1, 0], 1e-4)
    assert (low, high) == pytest.approx((0.00105, 0.00100))


def test_path_that_misread_a_decision_fails():
    differences, bits = search(0.00113)
    levels = [value - 0.001 for value in differences]
    flipped = list(bits)
    flipped[2] = 1 - flipped[2]
    with pytest.raises(ValueError, match="decision 3"):
        tripsearch.check_path(levels, flipped, STEPS)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        tripsearch.bracket([], [], 1e-4)
    with pytest.raises(ValueError):
        tripsearch.bracket([0.001, float("nan")], [0, 1], 1e-4)
    with pytest.raises(ValueError):
        tripsearch.bracket([0.001, 0.002], [0, None], 1e-4)
    with pytest.raises(ValueError):
        tripsearch.check_path([0.0, 0.002], [0], STEPS)
