"""Model parameters from block runs, and the model against the transistors."""

import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corebench, decision, noise, reflevel, whole  # noqa: E402
from tools import decide, modelparams, noisesum, polefit, reffit, spicenet  # noqa: E402

# the captures are checked at the start of main, so the bench fails before any run
try:
    from tools import modelcapture  # noqa: E402
    CAPTURE_MISSING = ""
except ImportError as error:
    modelcapture = None
    CAPTURE_MISSING = str(error)

CODES = (0, 8, 16, 128, 240, 255)
# The comparator's offset and delay come from the search at TRIP_CODE. The trip row compares the
# model with the transistors at codes that neither that search nor the level fit uses.
TRIP_CODE = 128
COMPARE_CODES = (64, 192)
# the delay comes from the rising small step after a full-scale low, the first half of the
# decision bench's pattern at that code
TRIP_PATTERN = decision.PATTERNS[TRIP_CODE][:4]
LSB = reffit.SWING / 256
WORKERS = 6
SMP_TICK = corebench.PHASES["smp"][1]
LATCH_TICK = corebench.PHASES["latch"][0]

# Level runs: the static error comes from the reference and bias alone over one period, and the
# buffer and kick terms from a few points of the whole circuit, which cost several times as much a
# nanosecond, with pwm held low and the upper rail at the level. A 0.2 ns step moved no term by
# more than 0.01 mV at tt.
LEVEL_LEAD_POINTS = 1
LEVEL_POINTS = 3
LEVEL_STEP_NS = 0.5
LEVEL_STOP_NS = corebench.point_ns(LEVEL_LEAD_POINTS + LEVEL_POINTS) + 1.0

# filter step
STEP_AT_NS = 200.0
# 60 us is about six time constants of the slow pole at ss_cold.
STEP_STOP_US = 60.0
STEP_SAMPLES = 400
# the plates of C1 and C2 in the flat extraction of the reference
FILTER_NETS = ("xfilt_mid", "filtered")
# An rms misfit above 0.1 % of the step means that the filter no longer acts as two RC poles.
FIT_LIMIT = 1e-3


def level_points():
    """Return the points whose quiet tick, smp and latch edges all lie in the level run."""
    return [point for point in range(LEVEL_LEAD_POINTS, LEVEL_LEAD_POINTS + LEVEL_POINTS)
            if corebench.latch_edge_ns(point) < LEVEL_STOP_NS - 1.0]


def edge_moments(points):
    """Return the quiet ticks, smp edges and latch edges (s) of the points."""
    return ([corebench.point_ns(point, corebench.QUIET_TICK) * 1e-9 for point in points],
            [corebench.point_ns(point, SMP_TICK) * 1e-9 for point in points],
            [corebench.point_ns(point, LATCH_TICK) * 1e-9 for point in points])


def trip_run(settings, folder):
    """Return the transistor trip (absolute vin), the comparator offset, the delay and the CPU time."""
    search = corebench.search_run(settings, folder, TRIP_CODE, TRIP_PATTERN, step_ns=decision.STEP_NS)
    trip = corebench.report(search, f"model: code {TRIP_CODE}")
    points = list(range(corebench.LEAD_POINTS, corebench.LEAD_POINTS + len(corebench.SEARCH_STEPS)))

    # read vref at both edges of the search points
    try:
        rows = decide.read_table(Path(folder) / "waves.txt", 4)
        times = [row[0] for row in rows]
        vref = [row[3] for row in rows]
        _, smp, latch = edge_moments(points)
        at_smp = reffit.sample(times, vref, smp)
        at_latch = reffit.sample(times, vref, latch)
    except ValueError as error:
        raise whole.SimulationError(f"{folder}: {error}")
    quiet = [search.vref[point] for point in points]
    offset = reffit.comparator_offset(trip, quiet, at_smp, at_latch)
    absolute = reffit.mean(quiet) + trip

    # judge the 1 mV points after full-scale decisions
    errors, delay = decision.judge(search, TRIP_CODE, TRIP_PATTERN,
                                   search.effective_trip(len(corebench.SEARCH_STEPS)))
    if errors or delay is None:
        raise whole.SimulationError(f"{folder}: {errors} wrong or unresolved decisions, so no delay")
    print(f"model: code {TRIP_CODE} trip {trip * 1e3:+.4f} mV against vref at tick {corebench.QUIET_TICK}, "
          f"{absolute * 1e3:.4f} mV in vin, offset {offset * 1e3:+.4f} mV against the smp and latch "
          f"edges, delay {delay:.4f} ns", flush=True)
    return {"trip": absolute, "offset": offset, "delay": delay, "cpu": search.cpu}


def compare_run(settings, folder, code):
    """Return the transistor trip (absolute vin) at a compared code and the CPU time."""
    search = corebench.search_run(settings, folder, code)
    trip = corebench.report(search, f"model: code {code}")
    points = range(corebench.LEAD_POINTS, corebench.LEAD_POINTS + len(corebench.SEARCH_STEPS))
    absolute = reffit.mean([search.vref[point] for point in points]) + trip
    print(f"model: code {code} trip {trip * 1e3:+.4f} mV against vref at tick {corebench.QUIET_TICK}, "
          f"{absolute * 1e3:.4f} mV in vin", flush=True)
    return {"code": code, "trip": absolute, "cpu": search.cpu}


def level_deck(settings, code):
    level = reffit.code_level(code)
    saves = "v(xdut.xref.filtered) v(vref)"
    analysis = (f"save {saves}\ntran {LEVEL_STEP_NS:g}n {LEVEL_STOP_NS:.2f}n\n"
                f"wrdata levels.txt {saves}")
    return corebench.transient_deck(f"* skimpass reference level at code {code}", settings,
                                    f"vsig vin_src 0 dc {level:.6f}", code, LEVEL_STOP_NS, analysis,
                                    stream=False)


def level_run(settings, folder, code):
    """Return the LevelTerms of one code and the runs' CPU time."""
    static, _, static_cpu = reflevel.level_run(settings, Path(folder) / "static", code)
    _, cpu = whole.run_one(Path(folder) / "edges", level_deck(settings, code), None, 1200,
                           expect=("levels.txt",))
    cpu += static_cpu
    quiet, smp, latch = edge_moments(level_points())
    try:
        rows = decide.read_table(Path(folder) / "edges" / "levels.txt", 2)
        columns = list(zip(*rows))
        terms = reffit.edge_terms(code, static, columns[0], columns[1], columns[2], quiet, smp, latch)
    except ValueError as error:
        raise whole.SimulationError(f"{folder}: {error}")
    print(f"model: code {code} static {terms.static * 1e3:+.4f} mV, buffer {terms.buffer * 1e3:+.4f} mV, "
          f"kicks {terms.kick_smp * 1e3:+.4f} mV at smp and {terms.kick_latch * 1e3:+.4f} mV at latch "
          f"over {len(quiet)} points ({cpu:.1f} s of CPU)", flush=True)
    return terms, cpu


def step_deck(settings):
    vdd = float(settings["SIGNOFF_VDD"])
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = Path(settings["SIGNOFF_HEADER"]).read_text()
    saves = f"v(xref.square) v(xref.{whole.filter_node(settings)}) v(xref.filtered)"
    return f"""* skimpass reference filter step
{header}
{whole.netlist_includes(settings)}
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and bench rails
vvdd vdd 0 {{vdd}}
vvddh vddh 0 {{vddh}}
vvrefh vrefh 0 1.0
vvrefl vrefl 0 0.2

* buffer bias from the bias cell and the 10 uA bench current
ibias vdd ibias 10u
cibias ibias 0 1p
xbias ibias vbn vbp vcm vcm2 vcm3 vdd vddh 0 bias

* pwm held high, then low from {STEP_AT_NS:g} ns, through a kit buffer
vpwm pwm_r 0 pwl(0 {vdd} {STEP_AT_NS:g}n {vdd} {STEP_AT_NS + 0.05:g}n 0)
xdrv pwm pwm_r vdd 0 sg13g2_buf_4
xref pwm vrefh vrefl vbp vref vdd vddh 0 reference

* both sampling capacitors behind closed switches
xswp topp vddh vref 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xswn topn vddh vref 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xcp topp 0 cap_cmim w=10e-6 l=10e-6 m=1
xcn topn 0 cap_cmim w=10e-6 l=10e-6 m=1

.control
set num_threads=1
save {saves}
tran 20n {STEP_STOP_US:g}u
wrdata step.txt {saves}
.endc
.end
"""


def capacitor_ratio(settings):
    """Return C2/C1 from the filter that the runs simulate: the leaf cell, or the flat reference."""
    text = Path(settings["SIGNOFF_NETLIST"]).read_text()
    cells = spicenet.subcircuits(text)
    try:
        if "reffilt" in cells:
            return polefit.capacitor_ratio(text)
        if "reference" in cells:
            return polefit.capacitor_ratio(text, "reference", FILTER_NETS)
    except ValueError as error:
        raise whole.SimulationError(f"filter capacitors: {error}")
    raise whole.SimulationError("the netlist defines neither reffilt nor reference")


def step_run(settings, folder):
    """Return the filter's time constants (s), C2/C1 and the run's CPU time."""
    ratio = capacitor_ratio(settings)
    _, cpu = whole.run_one(folder, step_deck(settings), None, 600, expect=("step.txt",))
    at = STEP_AT_NS * 1e-9
    try:
        rows = decide.read_table(Path(folder) / "step.txt", 3)
        times, square, mid, filtered = (list(column) for column in zip(*rows))
        initial = reffit.sample(times, filtered, [at])[0]
        final = reffit.window_mean(times, square, times[-1] - 1e-6, times[-1])
        moments, output = polefit.normalised(times, filtered, at, initial, final, STEP_SAMPLES)
        _, first = polefit.normalised(times, mid, at, reffit.sample(times, mid, [at])[0], final,
                                      STEP_SAMPLES)
        p1, p2, misfit = polefit.fit_poles(moments, output)
        pairs = polefit.time_constants(p1, p2, ratio)
        (tau1, tau2), errors = polefit.choose_time_constants(pairs, ratio, moments, first)
    except ValueError as error:
        raise whole.SimulationError(f"{folder}: {error}")
    print(f"model: filter step {initial:.4f} V to {final:.4f} V, poles {p1 * 1e-3:.3f} and "
          f"{p2 * 1e-3:.3f} krad/s, rms misfit {misfit:.2e} of the step ({cpu:.1f} s of CPU)", flush=True)
    for (first_tau, second_tau), error in zip(pairs, errors):
        print(f"model: filter tau1 {first_tau * 1e6:.4f} us and tau2 {second_tau * 1e6:.4f} us give the "
              f"first node an rms misfit of {error:.2e}")
    if misfit > FIT_LIMIT:
        raise whole.SimulationError(f"the two-pole fit of the filter step misses by {misfit:.2e} rms, "
                                    f"above {FIT_LIMIT:g}")
    return {"tau1": tau1, "tau2": tau2, "ratio": ratio, "cpu": cpu}


def level_fit(terms):
    """Fit the static and buffer terms of the level runs, print them, and return
    (EDGE_NS, BOW_V, SHIFT_V, BUFFER_V, BUFFER_GAIN)."""
    try:
        (edge_ns, bow, shift), static_residuals = reffit.fit_static([t.code for t in terms],
                                                                    [t.static for t in terms])
        (buffer_v, buffer_gain), buffer_residuals = reffit.fit_buffer([t.level for t in terms],
                                                                      [t.buffer for t in terms])
    except ValueError as error:
        raise whole.SimulationError(f"level fit: {error}")
    print(f"model: static fit edge {edge_ns * 1e3:+.3f} ps, bow {bow * 1e3:+.4f} mV, "
          f"shift {shift * 1e3:+.4f} mV, buffer fit {buffer_v * 1e3:+.4f} mV and gain {buffer_gain:+.3e}")
    for found, static_residual, buffer_residual in zip(terms, static_residuals, buffer_residuals):
        print(f"model: code {found.code:3d} pulses {reffit.pulse_count(found.code):2d} "
              f"static {found.static * 1e3:+.4f} mV (residual {static_residual * 1e3:+.4f}), "
              f"buffer {found.buffer * 1e3:+.4f} mV at {found.level:.4f} V (residual "
              f"{buffer_residual * 1e3:+.4f}), kicks {found.kick_smp * 1e3:+.4f} and "
              f"{found.kick_latch * 1e3:+.4f} mV")
    return edge_ns, bow, shift, buffer_v, buffer_gain


def noise_run(settings, folder):
    """Return the input-referred noise estimate (V rms)."""
    values, _, _ = noise.estimate(settings, folder)
    total = noisesum.total(values)
    print(f"model: noise estimate {total * 1e3:.4f} mV rms", flush=True)
    return total


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def timed(label, function, *arguments, **keywords):
    """Call a capture step and print its CPU and elapsed time."""
    cpu, wall = cpu_seconds(), time.monotonic()
    result = function(*arguments, **keywords)
    print(f"model: {label} took {cpu_seconds() - cpu:.1f} s of CPU ({time.monotonic() - wall:.1f} s "
          "elapsed)", flush=True)
    return result


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise whole.SimulationError(f"the model capture returned {name} = {value!r}")
    return float(value)


def main():
    if modelcapture is None:
        raise whole.SimulationError(f"the model captures cannot run: {CAPTURE_MISSING}")
    settings = whole.environment()
    run_dir = Path(settings["SIGNOFF_DIR"])
    corner = settings["SIGNOFF_CORNER"]
    source = corebench.core_source(settings)
    print(f"model: block runs at {corner}, core from its {source}, up to {WORKERS} runs side by side",
          flush=True)

    # run the blocks side by side, the longest first
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        trip = pool.submit(trip_run, settings, run_dir / "trip")
        compared = [pool.submit(compare_run, settings, run_dir / f"trip_{code}", code)
                    for code in COMPARE_CODES]
        levels = [pool.submit(level_run, settings, run_dir / f"level_{code}", code) for code in CODES]
        noise_total = pool.submit(noise_run, settings, run_dir / "noise")
        step = pool.submit(step_run, settings, run_dir / "step")
        trip, step, noise_total = trip.result(), step.result(), noise_total.result()
        levels = [future.result() for future in levels]
        compared = [future.result() for future in compared]
    terms = [found for found, _ in levels]
    cpu = (trip["cpu"] + step["cpu"] + sum(seconds for _, seconds in levels)
           + sum(found["cpu"] for found in compared))
    print(f"model: block runs took {cpu:.1f} s of CPU besides the noise runs, "
          f"{time.monotonic() - started:.1f} s elapsed", flush=True)

    # fit the level terms
    edge_ns, bow, shift, buffer_v, buffer_gain = level_fit(terms)

    # write the parameter file
    values = {
        "TAU1_NS": step["tau1"] * 1e9, "TAU2_NS": step["tau2"] * 1e9, "C2_OVER_C1": step["ratio"],
        "EDGE_NS": edge_ns, "BOW_V": bow, "SHIFT_V": shift,
        "BUFFER_V": buffer_v, "BUFFER_GAIN": buffer_gain,
        "KICK_SMP_V": [found.kick_smp for found in terms],
        "KICK_LATCH_V": [found.kick_latch for found in terms],
        "OFFSET_V": trip["offset"], "NOISE_V": noise_total, "DELAY_NS": trip["delay"],
    }
    params = run_dir / "model_params.svh"
    params.write_text(modelparams.text(values, "benches/model.py", corner,
                                       f"transistor runs with the core from its {source}"))
    print(f"model: wrote {params}", flush=True)

    # run the model captures
    harness = timed("model build", modelcapture.build, params, run_dir / "capture",
                    trip_codes=COMPARE_CODES)
    model_trips = [finite("trip", timed(f"model trip at code {found['code']}", modelcapture.trip,
                                        harness, code=found["code"]).trip)
                   for found in compared]
    errors = [abs(model - found["trip"]) / LSB for model, found in zip(model_trips, compared)]
    linearity = timed("slow-ramp captures", modelcapture.inl, harness)
    sndr = finite("sndr", timed("sine capture", modelcapture.sndr, harness))
    inl = finite("inl_lsb", linearity.inl_lsb)
    dnl = finite("dnl_lsb", linearity.dnl_lsb)
    repeats = linearity.repeat_errors
    if isinstance(repeats, bool) or not isinstance(repeats, int) or repeats < 0:
        raise whole.SimulationError(f"the model capture returned repeat_errors = {repeats!r}")
    print(f"model: {len(linearity.captures)} slow-ramp captures back to back")
    widths = linearity.dnl + [math.nan]
    rows = [f"{code} {level:.6f} {value:+.4f} {width:+.4f}" for code, (level, value, width)
            in enumerate(zip(linearity.transitions, linearity.inl, widths), 1)]
    (run_dir / "inl.txt").write_text("# code transition_v inl_lsb dnl_lsb\n" + "\n".join(rows) + "\n")

    # print the figures
    for found, model, error in zip(compared, model_trips, errors):
        print(f"transistor_trip_{found['code']}_mv = {found['trip'] * 1e3:.4f}")
        print(f"model_trip_{found['code']}_mv = {model * 1e3:.4f}")
        print(f"trip_error_{found['code']}_lsb = {error:.4f}")
    print(f"trip_error_lsb = {max(errors):.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"repeat_errors = {repeats}")
    print(f"tau1_us = {step['tau1'] * 1e6:.4f}")
    print(f"tau2_us = {step['tau2'] * 1e6:.4f}")
    print(f"c2_over_c1 = {step['ratio']:.5f}")
    print(f"edge_ps = {edge_ns * 1e3:.3f}")
    print(f"bow_mv = {bow * 1e3:.4f}")
    print(f"shift_mv = {shift * 1e3:.4f}")
    print(f"buffer_mv = {buffer_v * 1e3:.4f}")
    print(f"buffer_gain = {buffer_gain:.4e}")
    for found in terms:
        print(f"kick_smp_{found.code}_mv = {found.kick_smp * 1e3:.4f}")
        print(f"kick_latch_{found.code}_mv = {found.kick_latch * 1e3:.4f}")
    print(f"offset_mv = {trip['offset'] * 1e3:.4f}")
    print(f"noise_mv = {noise_total * 1e3:.4f}")
    print(f"delay_ns = {trip['delay']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        # SimulationError and the captures' own errors are both RuntimeError
        print(f"model: {error}")
        sys.exit(1)
