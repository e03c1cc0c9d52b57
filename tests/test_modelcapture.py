"""Known answers for the model captures and their analysis."""

import bisect
import math
from pathlib import Path

import pytest

from tools import modelcapture

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = CASES / "model_params_typical.svh"
LSB = 0.8 / 256
KICK_CODES = [0.0, 8.0, 16.0, 128.0, 240.0, 255.0]


def ramp_samples():
    return [value for stimulus in modelcapture.ramp_stimuli() for value in stimulus]


def quantise(samples, transitions):
    """Return the code of each sample for transitions T(0) to T(255)."""
    return [bisect.bisect_right(transitions, value) - 1 for value in samples]


def nominal(offsets=None):
    offsets = offsets or {}
    return [0.2 + LSB * (code + offsets.get(code, 0.0)) for code in range(256)]


def ramp_inl(transitions):
    samples = ramp_samples()
    levels = modelcapture.transition_levels(samples, quantise(samples, transitions),
                                            modelcapture.RAMP_SPACING_V)
    return modelcapture.endpoint_inl(levels)


def test_code_levels():
    assert modelcapture.LSB_V == pytest.approx(0.003125, abs=1e-12)
    assert modelcapture.code_level(128) == pytest.approx(0.6, abs=1e-12)
    assert modelcapture.mid_level(0) == pytest.approx(0.2015625, abs=1e-12)
    assert modelcapture.mid_level(255) == pytest.approx(0.9984375, abs=1e-12)
    assert modelcapture.ideal_code(0.2 + 100.9 * LSB) == 100
    assert modelcapture.ideal_code(0.2 + 101.1 * LSB) == 101
    assert modelcapture.ideal_code(0.15) == 0
    assert modelcapture.ideal_code(1.2) == 255


def test_ramp_gives_about_four_samples_a_code():
    samples = sorted(ramp_samples())
    assert len(samples) == 1024
    assert samples[0] < 0.2 and samples[-1] > 1.0
    assert modelcapture.RAMP_STEP_V / LSB == pytest.approx(4.1, abs=0.01)
    steps = [above - below for below, above in zip(samples, samples[1:])]
    assert max(steps) - min(steps) < 1e-9
    codes = quantise(samples, nominal())
    counts = [codes.count(code) for code in range(1, 255)]
    print(f"modelcapture: {min(counts)} to {max(counts)} ramp samples a code")
    assert min(counts) >= 3 and max(counts) <= 5


def test_ideal_quantiser_inl():
    values, worst = ramp_inl(nominal())
    print(f"modelcapture: ideal quantiser INL {worst:.3f} LSB")
    assert worst < 0.15
    samples = ramp_samples()
    levels = modelcapture.transition_levels(samples, quantise(samples, nominal()),
                                            modelcapture.RAMP_SPACING_V)
    for code, level in zip(range(1, 256), levels):
        assert 0 <= level - (0.2 + code * LSB) < modelcapture.RAMP_SPACING_V + 1e-12


@pytest.mark.parametrize("sign", [1, -1])
def test_one_lsb_bow_reads_one_lsb_with_its_sign(sign):
    offsets = {code: sign * 4 * (code / 256) * (1 - code / 256) for code in range(256)}
    values, worst = ramp_inl(nominal(offsets))
    print(f"modelcapture: bow of {sign:+d} LSB reads {worst:.3f} LSB, {values[127]:+.3f} at code 128")
    assert worst == pytest.approx(1.0, abs=0.15)
    assert sign * values[127] > 0.85


@pytest.mark.parametrize("first, second", [(0.6, -0.9), (-0.9, 0.6), (0.9, -0.6), (-0.6, 0.9)])
def test_largest_magnitude_wins_in_either_order(first, second):
    values, worst = ramp_inl(nominal({60: first, 190: second}))
    larger = first if abs(first) > abs(second) else second
    where = 60 if larger == first else 190
    assert worst == pytest.approx(abs(larger), abs=0.15)
    assert max(range(255), key=lambda index: abs(values[index])) + 1 == where
    assert math.copysign(1, values[where - 1]) == math.copysign(1, larger)


def test_histogram_rejects_bad_samples():
    samples = ramp_samples()
    codes = quantise(samples, nominal())
    spacing = modelcapture.RAMP_SPACING_V
    with pytest.raises(ValueError, match="apart"):
        modelcapture.transition_levels(samples, codes, spacing / 2)
    with pytest.raises(ValueError, match="length"):
        modelcapture.transition_levels(samples[:-1], codes, spacing)
    with pytest.raises(ValueError, match="code 255"):
        modelcapture.transition_levels(samples, [min(code, 254) for code in codes], spacing)
    with pytest.raises(ValueError, match="out of range"):
        modelcapture.transition_levels(samples, codes[:-1] + [256], spacing)
    with pytest.raises(ValueError):
        modelcapture.endpoint_inl([0.5] * 255)


def test_sine_stimulus_is_minus_one_dbfs_about_mid_scale():
    values = modelcapture.sine_stimulus()
    assert sum(values) / len(values) == pytest.approx(0.6, abs=1e-9)
    assert max(values) - min(values) == pytest.approx(0.8 * 10 ** (-1 / 20), abs=0.0015)


@pytest.mark.parametrize("dbfs, ideal", [(-1.0, 48.9), (-7.0, 42.9)])
def test_ideal_quantiser_sndr(dbfs, ideal):
    values = [modelcapture.mid_level(modelcapture.ideal_code(value))
              for value in modelcapture.sine_stimulus(dbfs=dbfs)]
    found = modelcapture.sndr_of(values, modelcapture.SINE_CYCLES)
    print(f"modelcapture: ideal 8-bit quantiser at {dbfs:g} dBFS gives {found:.2f} dB")
    assert found == pytest.approx(ideal, abs=1.0)


def test_sndr_of_a_known_harmonic():
    values = [0.6 + 0.3 * math.sin(2 * math.pi * 7 * point / 64)
              + 0.003 * math.sin(2 * math.pi * 21 * point / 64) + 0.01 for point in range(64)]
    assert modelcapture.sndr_of(values, 7) == pytest.approx(40.0, abs=1e-6)
    assert modelcapture.sndr_of(values, 21) == pytest.approx(-40.0, abs=1e-6)
    with pytest.raises(ValueError):
        modelcapture.sndr_of(values, 32)
    with pytest.raises(ValueError):
        modelcapture.sndr_of(values[:-1] + [math.nan], 7)


def capture(codes, vin, first_pass=0.99629):
    return modelcapture.Capture(255, 0, vin, codes, [0] * len(codes), [0] * len(codes), 0, first_pass)


def test_repeat_errors_count_points_more_than_one_code_from_the_first():
    vin = [0.2 + LSB * (10 * point + 0.5) for point in range(8)]
    ideal = [10 * point for point in range(8)]
    first = capture(list(ideal), vin)
    late = capture([ideal[0] + 2, ideal[1] - 2, ideal[2] + 1, ideal[3] - 1] + ideal[4:], vin)
    stuck = capture([255] * 8, vin)
    assert modelcapture.repeat_errors(first, late) == 2
    assert modelcapture.repeat_errors(late, first) == 2
    assert modelcapture.repeat_errors(first, stuck) == 8
    assert modelcapture.repeat_errors(first, first) == 0


def test_repeat_needs_the_same_stimulus():
    vin = [0.2 + LSB * (10 * point + 0.5) for point in range(8)]
    first = capture([10 * point for point in range(8)], vin)
    other = capture([10 * point for point in range(8)], [value + LSB for value in vin])
    with pytest.raises(ValueError):
        modelcapture.repeat_errors(first, other)


OUTPUT = """capture 0 start 2.500
event 1 255 1 0
event 0 200 0 0
event 2 0 0 1
capture 0 end 0 0.996290495 9238412.500
finish 1
"""


def parse(text, points=3):
    return modelcapture.parse_output(text, points, 255, 0, [[0.9, 1.0, 0.1]])


def test_capture_output_parses():
    captures, rows = parse(OUTPUT)
    assert captures[0].codes == [200, 255, 0]
    assert captures[0].above == [0, 1, 0]
    assert captures[0].below == [0, 0, 1]
    assert modelcapture.histogram_codes(captures[0]) == [200, 255, -1]
    assert captures[0].first_pass_vref == pytest.approx(0.996290495)
    assert rows == []


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace("finish 1\n", ""),
    lambda text: text.replace("event 0 200 0 0\n", ""),
    lambda text: text.replace("event 0 200 0 0\n", "event 0 200 0 0\nevent 0 199 0 0\n"),
    lambda text: text.replace("event 0 200 0 0", "event 0 2x0 0 0"),
    lambda text: text.replace("event 0 200 0 0", "event 3 200 0 0"),
    lambda text: text.replace("event 1 255 1 0", "event 1 254 1 0"),
    lambda text: text.replace("event 2 0 0 1", "event 2 5 0 1"),
    lambda text: text.replace("capture 0 start", "capture 1 start"),
    lambda text: text.replace("finish 1", "finish 2"),
    lambda text: text + "event 1 100 0 0\n",
    lambda text: text.replace("0.996290495", "nan"),
])
def test_garbled_output_fails(garble):
    with pytest.raises(modelcapture.CaptureError):
        parse(garble(OUTPUT))


def test_missing_output_or_failed_run_fails(tmp_path):
    for binary, message in (("true", "wrote no"), ("false", "failed")):
        run = modelcapture.start_run(binary, tmp_path / binary, "lane 0\n")
        with pytest.raises(modelcapture.CaptureError, match=message):
            modelcapture.finish_runs([run], 10, binary)


def test_parameter_file(tmp_path):
    params = modelcapture.read_params(TYPICAL)
    assert params["OFFSET_V"] == pytest.approx(0.0016)
    assert len(params["KICK_LATCH_V"]) == 6
    quiet = modelcapture.quiet_params(TYPICAL.read_text())
    assert ".NOISE_V(0.0)" in quiet and quiet.count("NOISE_V") == 1
    broken = tmp_path / "broken.svh"
    broken.write_text(TYPICAL.read_text().replace(".NOISE_V(0.0003), ", ""))
    with pytest.raises(modelcapture.CaptureError, match="NOISE_V"):
        modelcapture.read_params(broken)
    with pytest.raises(modelcapture.CaptureError, match="missing"):
        modelcapture.read_params(tmp_path / "absent.svh")


def test_compile_error_fails(tmp_path):
    text = TYPICAL.read_text().replace(".DELAY_NS(0.5)", ".DELAY_NS(0.5), .NO_SUCH_PARAMETER(1)")
    with pytest.raises(modelcapture.CaptureError, match="verilator failed"):
        modelcapture.compile_testbench(tmp_path / "broken", text, 1.0, 1)


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    return modelcapture.build(TYPICAL, tmp_path_factory.mktemp("modelcapture"), trip_codes=(128, 200))


def kick(level, table):
    """Return the kick residual at a level, linear between the measured codes."""
    code = (level - 0.2) / 0.8 * 256
    for index in range(1, 6):
        if code <= KICK_CODES[index]:
            share = (code - KICK_CODES[index - 1]) / (KICK_CODES[index] - KICK_CODES[index - 1])
            return table[index - 1] + share * (table[index] - table[index - 1])
    return table[5]


@pytest.mark.parametrize("code", [128, 200])
def test_trip_on_the_typical_parameters(harness, code):
    params = harness.params
    found = modelcapture.trip(harness, code)
    level = 0.2 + LSB * code
    buffer = params["BUFFER_V"] + params["BUFFER_GAIN"] * (level - 0.6)
    vref = level + buffer
    kicks = 0.5 * (kick(vref, params["KICK_SMP_V"]) + kick(vref, params["KICK_LATCH_V"]))
    drift = found.vref_mean - found.vref[0]
    expected = vref + params["OFFSET_V"] + kicks + drift
    print(f"modelcapture: code {code} trip {found.trip * 1e3:.4f} mV, expected {expected * 1e3:.4f} mV "
          f"with {drift * 1e3:+.4f} mV of filter drift after the preset")
    assert found.vref[0] == pytest.approx(vref, abs=2e-5)
    assert 0 <= drift < 1.5e-4
    assert found.trip == pytest.approx(expected, abs=1e-4)
    assert found.high - found.low == pytest.approx(0.0000625, abs=1e-9)


def test_noise_is_drawn_at_every_decision(harness):
    centre = modelcapture.trip(harness, 128).trip
    stimulus = [centre + 0.000025 * (point - 32) for point in range(64)]
    captures, _ = modelcapture.run_captures(harness, "noise", [stimulus], 1, start_code=128,
                                            stop_code=128, wait_periods=4)
    bits = captures[0].above
    misordered = sum(1 for low in range(64) for high in range(low + 1, 64) if bits[low] and not bits[high])
    print(f"modelcapture: {sum(bits)} of 64 points about the trip decided 1, {misordered} pairs misordered")
    assert 0 < sum(bits) < 64
    assert misordered >= 10


def test_testbench_rejects_bad_settings(harness, tmp_path):
    for settings in ("lane 0\npoints 70\n", "lane 5\npoints 4\ncaptures 1\n", "lane 0\nspeed 3\n"):
        run = modelcapture.start_run(harness.capture_binary, tmp_path, settings)
        with pytest.raises(modelcapture.CaptureError, match="failed"):
            modelcapture.finish_runs([run], 10, "settings")


def dense_samples():
    return [value for stimulus, _, _ in modelcapture.dense_segments() for value in stimulus]


@pytest.mark.parametrize("offset_lsb", [0.0, 0.37, -0.21])
def test_dense_ramp_floor_on_an_ideal_quantiser(offset_lsb):
    print(f"modelcapture: an ideal quantiser shifted {offset_lsb:+.2f} LSB reads INL and DNL "
          "under 0.05 LSB on the dense ramp, the coarse ramp's own floor is higher")
    transitions = [level + offset_lsb * LSB for level in nominal()]
    samples = dense_samples()
    levels = modelcapture.transition_levels(samples, quantise(samples, transitions),
                                            modelcapture.DENSE_SPACING_V)
    _, worst = modelcapture.endpoint_inl(levels)
    _, widest = modelcapture.endpoint_dnl(levels)
    print(f"modelcapture: dense floor INL {worst:.3f} LSB, DNL {widest:.3f} LSB")
    assert worst <= 0.05 and widest <= 0.05
    for code, level in zip(range(1, 256), levels):
        assert abs(level - transitions[code]) <= modelcapture.DENSE_SPACING_V
    coarse = ramp_samples()
    _, coarse_worst = modelcapture.endpoint_inl(modelcapture.transition_levels(
        coarse, quantise(coarse, transitions), modelcapture.RAMP_SPACING_V))
    assert coarse_worst > worst


def test_dense_ramp_resolves_a_tenth_lsb_step_with_its_sign():
    print("modelcapture: a transition moved 0.1 LSB reads a DNL of 0.1 LSB on each side")
    samples = dense_samples()
    for shift in (0.1, -0.1):
        transitions = nominal({100: shift})
        levels = modelcapture.transition_levels(samples, quantise(samples, transitions),
                                                modelcapture.DENSE_SPACING_V)
        dnl, widest = modelcapture.endpoint_dnl(levels)
        assert dnl[98] == pytest.approx(shift, abs=0.06)
        assert dnl[99] == pytest.approx(-shift, abs=0.06)
        assert widest == pytest.approx(0.1, abs=0.06)


def test_segments_cover_the_range_with_two_codes_of_margin():
    segments = modelcapture.dense_segments()
    samples = dense_samples()
    steps = [above - below for below, above in zip(samples, samples[1:])]
    assert max(steps) - min(steps) < 1e-12
    assert steps[0] == pytest.approx(0.05 * LSB)
    assert samples[0] < 0.2 + LSB and samples[-1] > 0.2 + 255 * LSB
    for stimulus, start, stop in segments:
        assert len(stimulus) == 64
        assert modelcapture.code_level(min(255, start - 1)) >= min(stimulus[-1], modelcapture.code_level(254))
        assert stop == 0 or modelcapture.code_level(stop + 2) <= stimulus[0]


def test_dnl_rejects_a_short_or_falling_list():
    with pytest.raises(ValueError):
        modelcapture.endpoint_dnl([0.5] * 254)
    with pytest.raises(ValueError, match="rise"):
        modelcapture.endpoint_dnl([0.5] * 255)


def test_dense_ramp_noise_floor():
    print("modelcapture: with 0.1 LSB rms of comparator noise an ideal quantiser reads at most "
          "0.2 LSB of INL on the dense ramp, against 0.28 on the coarse one")
    import random

    floors = {}
    for name, samples, spacing in (("dense", dense_samples(), modelcapture.DENSE_SPACING_V),
                                   ("coarse", ramp_samples(), modelcapture.RAMP_SPACING_V)):
        draw = random.Random(7)
        noisy = [value + draw.gauss(0.0, 0.1 * LSB) for value in samples]
        codes = [min(255, max(-1, code)) for code in quantise(noisy, nominal())]
        levels = modelcapture.transition_levels(samples, codes, spacing)
        floors[name] = modelcapture.endpoint_inl(levels)[1]
        print(f"modelcapture: {name} ramp noise floor {floors[name]:.3f} LSB")
    assert floors["dense"] < 0.2 < floors["coarse"]
