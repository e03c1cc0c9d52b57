"""Known answers for the reference's level terms and their fits."""

import math

import pytest

from tools import reffit

PERIOD = reffit.PERIOD_NS * 1e-9


def square_wave(duty, high, low, start, stop, cycle=PERIOD, edge=10e-12):
    """Return (times, values) of a square wave that starts high at start."""
    times, values = [start], [high]
    moment = start
    while moment < stop:
        fall = moment + duty * cycle
        rise = moment + cycle
        times += [fall, fall + edge, rise, rise + edge]
        values += [high, low, low, high]
        moment = rise
    return times, values


def test_pulse_counts_follow_the_segments():
    print("reffit: pulses a period rise with the code to 16, stay there and fall above code 240")
    expected = {0: 0, 1: 1, 8: 8, 16: 16, 17: 16, 128: 16, 240: 16, 241: 15, 250: 6, 255: 1}
    assert {code: reffit.pulse_count(code) for code in expected} == expected


def test_window_mean_of_a_square_wave():
    times, values = square_wave(0.25, 1.0, 0.2, 0.0, 5 * PERIOD, edge=0.0)
    assert reffit.window_mean(times, values, 0.0, PERIOD) == pytest.approx(0.4, abs=1e-9)
    # a window that starts mid-pulse still covers one period
    assert reffit.window_mean(times, values, 0.1 * PERIOD, 1.1 * PERIOD) == pytest.approx(0.4, abs=1e-9)
    assert reffit.window_mean([0.0, 1.0], [0.0, 2.0], 0.5, 1.0) == pytest.approx(1.5)


def test_window_outside_the_record_or_garbled_fails():
    times, values = square_wave(0.5, 1.0, 0.2, 0.0, PERIOD)
    with pytest.raises(ValueError, match="outside"):
        reffit.window_mean(times, values, 0.0, 3 * PERIOD)
    with pytest.raises(ValueError):
        reffit.window_mean(times, values[:-1], 0.0, PERIOD)
    values[3] = math.nan
    with pytest.raises(ValueError, match="finite"):
        reffit.window_mean(times, values, 0.0, PERIOD)


def test_sample_interpolates_and_rejects_moments_outside():
    assert reffit.sample([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], [0.5, 1.5, 2.0]) == pytest.approx([0.5, 2.0, 3.0])
    with pytest.raises(ValueError, match="outside"):
        reffit.sample([0.0, 1.0], [0.0, 1.0], [1.5])
    with pytest.raises(ValueError, match="rise"):
        reffit.sample([0.0, 1.0], [0.0, 1.0], [0.6, 0.4])


def level_record(code, static, buffer, kick_smp, kick_latch, points):
    """Return (times, square, filtered, vref, quiet, smp, latch) with known level terms.

    vref carries a 1 ns kick at each smp and latch edge, and the filter sits
    0.3 mV above the code level.
    """
    level = reffit.code_level(code)
    duty = code / 256
    times, square = square_wave(duty, 1.0 + static, 0.2 + static, 0.0, 2 * PERIOD)
    resting = level + 0.0003 + buffer
    quiet, smp, latch = [], [], []
    vref_times, vref = [0.0], [resting]
    for point in range(points):
        base = 10e-9 + point * 50e-9
        quiet.append(base + 32.5e-9)
        smp.append(base + 35e-9)
        latch.append(base + 47.5e-9)
        for edge, kick in ((smp[-1], kick_smp), (latch[-1], kick_latch)):
            vref_times += [edge - 1e-9, edge - 0.5e-9, edge + 0.5e-9, edge + 1e-9]
            vref += [resting, resting + kick, resting + kick, resting]
    vref_times.append(times[-1])
    vref.append(resting)

    # put every waveform on one time base
    merged = sorted(set(times) | set(vref_times))
    return (merged, reffit.sample(times, square, merged), [level + 0.0003] * len(merged),
            reffit.sample(vref_times, vref, merged), quiet, smp, latch)


def test_level_terms_known_answer():
    print("reffit: static +0.25 mV, buffer -0.23 mV, kicks +0.01 and +1.75 mV come back")
    times, square, filtered, vref, quiet, smp, latch = level_record(128, 0.00025, -0.00023, 0.00001,
                                                                    0.00175, 6)
    terms = reffit.level_terms(128, times, square, filtered, vref, (0.3e-6, 0.3e-6 + PERIOD),
                               quiet, smp, latch)
    assert terms.static == pytest.approx(0.00025, abs=1e-7)
    assert terms.buffer == pytest.approx(-0.00023, abs=1e-9)
    assert terms.kick_smp == pytest.approx(0.00001, abs=1e-9)
    assert terms.kick_latch == pytest.approx(0.00175, abs=1e-9)
    assert terms.level == pytest.approx(0.6003)
    # a code whose static error is negative, with the kicks swapped
    times, square, filtered, vref, quiet, smp, latch = level_record(8, -0.0001, 0.0002, 0.00175,
                                                                    -0.00001, 6)
    terms = reffit.level_terms(8, times, square, filtered, vref, (0.1e-6, 0.1e-6 + PERIOD),
                               quiet, smp, latch)
    assert terms.static == pytest.approx(-0.0001, abs=1e-7)
    assert terms.buffer == pytest.approx(0.0002, abs=1e-9)
    assert (terms.kick_smp, terms.kick_latch) == pytest.approx((0.00175, -0.00001), abs=1e-9)


def test_edge_terms_keep_the_static_error_and_read_the_edges():
    times, square, filtered, vref, quiet, smp, latch = level_record(128, 0.00025, -0.00023, 0.00001,
                                                                    0.00175, 6)
    terms = reffit.edge_terms(128, -0.0004, times, filtered, vref, quiet, smp, latch)
    assert terms.static == -0.0004
    assert terms.buffer == pytest.approx(-0.00023, abs=1e-9)
    assert (terms.kick_smp, terms.kick_latch) == pytest.approx((0.00001, 0.00175), abs=1e-9)
    with pytest.raises(ValueError, match="quiet tick"):
        reffit.edge_terms(128, 0.0, times, filtered, vref, quiet, smp[:-1], latch)


def test_level_terms_need_one_period_and_ordered_edges():
    times = [0.0, 2 * PERIOD]
    flat = [0.6, 0.6]
    with pytest.raises(ValueError, match="period"):
        reffit.level_terms(128, times, flat, flat, flat, (0.0, 0.5 * PERIOD), [1e-8], [2e-8], [3e-8])
    with pytest.raises(ValueError, match="before"):
        reffit.level_terms(128, times, flat, flat, flat, (0.0, PERIOD), [3e-8], [2e-8], [4e-8])
    with pytest.raises(ValueError):
        reffit.level_terms(128, times, flat, flat, flat, (0.0, PERIOD), [], [], [])


def test_static_fit_recovers_edge_bow_and_shift():
    print("reffit: 12 ps of edge, -0.05 mV of bow and +0.02 mV of shift come back from six codes")
    codes = [0, 8, 16, 128, 240, 255]
    edge, bow, shift = 0.012, -0.00005, 0.00002
    statics = [sum(a * b for a, b in zip(reffit.static_row(code), (edge, bow, shift))) for code in codes]
    # 16 pulses of 12 ps each hold the inverter high 0.192 ns longer a period
    assert statics[3] == pytest.approx(16 * 0.8 * 0.012 / 640 - 0.00005 + 0.00002)
    (found_edge, found_bow, found_shift), residuals = reffit.fit_static(codes, statics)
    assert found_edge == pytest.approx(edge, rel=1e-9)
    assert found_bow == pytest.approx(bow, rel=1e-9)
    assert found_shift == pytest.approx(shift, abs=1e-12)
    assert max(abs(value) for value in residuals) < 1e-12


def test_static_fit_reports_residuals_of_a_term_it_lacks():
    codes = [0, 8, 16, 128, 240, 255]
    # a gain error of 0.4 mV over the range is no term of the model
    statics = [0.0004 * code / 256 for code in codes]
    _, residuals = reffit.fit_static(codes, statics)
    assert residuals[0] < -0.0001 and residuals[-1] > 0.0002


def test_buffer_fit_recovers_offset_and_gain():
    levels = [0.2, 0.225, 0.25, 0.6, 0.95, 0.997]
    offsets = [-0.00023 + 0.0004 * (level - 0.6) for level in levels]
    (offset, gain), residuals = reffit.fit_buffer(levels, offsets)
    assert offset == pytest.approx(-0.00023)
    assert gain == pytest.approx(0.0004)
    assert max(abs(value) for value in residuals) < 1e-12


def test_fits_fail_on_too_few_or_garbled_points():
    with pytest.raises(ValueError):
        reffit.fit_static([0, 128], [0.0, 0.0001])
    with pytest.raises(ValueError, match="finite"):
        reffit.fit_buffer([0.2, 0.6, 1.0], [0.0, math.nan, 0.0])
    with pytest.raises(ValueError, match="singular"):
        reffit.fit_buffer([0.6, 0.6, 0.6], [0.0, 0.0, 0.0])


def test_comparator_offset_takes_the_kicks_out_of_the_trip():
    print("reffit: a 1.6 mV trip with a 1.8 mV latch kick is a 0.7 mV comparator offset")
    quiet = [0.6, 0.6002]
    smp = [0.6, 0.6002]
    latch = [0.6018, 0.6020]
    assert reffit.comparator_offset(0.0016, quiet, smp, latch) == pytest.approx(0.0007, abs=1e-12)
    # a kick downwards raises the offset
    assert reffit.comparator_offset(0.0016, quiet, smp, [0.5982, 0.5984]) == pytest.approx(0.0025, abs=1e-12)


def test_comparator_offset_needs_matching_finite_points():
    with pytest.raises(ValueError):
        reffit.comparator_offset(0.001, [0.6], [0.6, 0.6], [0.6])
    with pytest.raises(ValueError, match="finite"):
        reffit.comparator_offset(math.nan, [0.6], [0.6], [0.6])
