"""Captures of the real-number model in Verilator."""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import corebench  # noqa: E402
from tools import tripsearch  # noqa: E402

LOW_V = 0.2
FULL_SCALE_V = 0.8
LSB_V = FULL_SCALE_V / 256
POINTS = 64

TESTBENCH = ROOT / "model" / "tb" / "capture_tb.sv"
SOURCES = ["model/skimpass_reference_model.sv", "model/skimpass_comparator_model.sv",
           "model/skimpass_model.sv", "rtl/skimpass_pwm.sv", "rtl/skimpass_phase.sv",
           "rtl/skimpass_seq.sv", "rtl/skimpass_ctrl.sv"]
PARAMETERS = ["TAU1_NS", "TAU2_NS", "C2_OVER_C1", "EDGE_NS", "BOW_V", "SHIFT_V", "BUFFER_V",
              "BUFFER_GAIN", "KICK_SMP_V", "KICK_LATCH_V", "OFFSET_V", "NOISE_V", "DELAY_NS"]
# Verilator's own build passes -Os and no -march option. -O2 runs a capture 1.5 times faster.
CFLAGS = "-O2"
BUILD_JOBS = 3
BUILD_TIMEOUT_S = 600

# capture lanes, one comparator seed each
LANES = 2
SEED = 625341585

# one-code wait of 30 us in 3.2 us periods
WAIT_PERIODS = 10

# Coarse ramps for the repeat check, each a full capture from code 255 to 0
RAMP_SHIFTS = 16
RAMP_SPACING_V = 254 / 991 * LSB_V
RAMP_STEP_V = RAMP_SHIFTS * RAMP_SPACING_V
RAMP_LOW_V = LOW_V + LSB_V - 16.5 * RAMP_SPACING_V

# The INL ramp has 5248 samples 0.05 LSB apart from 2 LSB below the bottom of the range, so
# that every transition is resolved to 0.05 LSB. Nominal transitions fall midway between two
# samples. It is captured in segments of 64 points, each between two codes above its top and
# two below its bottom.
DENSE_SPACING_V = 0.05 * LSB_V
DENSE_SEGMENTS = 82
DENSE_LOW_V = LOW_V - 2 * LSB_V + 0.5 * DENSE_SPACING_V
SEGMENT_MARGIN_CODES = 2
SEGMENT_WORKERS = 4

# coherent sine
SINE_CYCLES = 7
SINE_DBFS = -1.0
SINE_CENTRE_V = 0.6
SINE_PHASE = 0.2


class CaptureError(RuntimeError):
    pass


@dataclass
class Harness:
    workdir: Path
    params: dict
    capture_binary: Path
    trip_binaries: dict = field(default_factory=dict)
    lanes: int = LANES


@dataclass
class Capture:
    start_code: int
    stop_code: int
    vin: list
    codes: list
    above: list
    below: list
    noise_events: int
    first_pass_vref: float


@dataclass
class TripResult:
    code: int
    level: float
    trip: float
    low: float
    high: float
    vin: list
    vref: list
    bits: list

    @property
    def vref_mean(self):
        decided = self.vref[corebench.LEAD_POINTS:]
        return sum(decided) / len(decided)


@dataclass
class InlResult:
    inl_lsb: float
    inl: list
    transitions: list
    repeat_errors: int
    captures: list
    noise_events: int
    dnl_lsb: float = math.nan
    dnl: list = field(default_factory=list)


class CpuClock:
    """CPU time of this process and of the children it has reaped, and wall time."""

    def __init__(self):
        self.cpu = self.now()
        self.wall = time.monotonic()

    @staticmethod
    def now():
        own = os.times()
        return own.user + own.system + own.children_user + own.children_system

    def text(self):
        return f"{self.now() - self.cpu:.2f} s CPU, {time.monotonic() - self.wall:.2f} s wall"


def say(text):
    print(f"modelcapture: {text}", flush=True)


def code_level(code):
    return LOW_V + LSB_V * code


def mid_level(code):
    return LOW_V + LSB_V * (code + 0.5)


def ideal_code(vin):
    return min(255, max(0, math.floor((vin - LOW_V) / LSB_V)))


def read_params(path):
    """Return the values in a SKIMPASS_MODEL_PARAMS macro, a list for each kick table."""
    path = Path(path)
    if not path.is_file():
        raise CaptureError(f"missing model parameters {path}")
    text = path.read_text()
    if not re.search(r"^\s*`define\s+SKIMPASS_MODEL_PARAMS\b", text, re.MULTILINE):
        raise CaptureError(f"{path} does not define SKIMPASS_MODEL_PARAMS")
    values = {}
    for name in PARAMETERS:
        found = re.findall(rf"\.{name}\s*\(([^()]*)\)", text)
        if len(found) != 1:
            raise CaptureError(f"{path}: {name} is given {len(found)} times")
        body = found[0].strip()
        try:
            if body.startswith("'{"):
                values[name] = [float(item) for item in body.strip("'{}").split(",")]
                if len(values[name]) != 6:
                    raise ValueError("a kick table needs six values")
            else:
                values[name] = float(body)
        except ValueError as error:
            raise CaptureError(f"{path}: {name}({body}): {error}")
    return values


def quiet_params(text):
    """Return the parameter file with the comparator noise set to zero."""
    quiet, count = re.subn(r"\.NOISE_V\s*\([^()]*\)", ".NOISE_V(0.0)", text)
    if count != 1:
        raise CaptureError(f"NOISE_V is given {count} times")
    return quiet


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for model in models:
        if not model.is_file():
            raise CaptureError(f"missing kit cell model {model}")
    return [str(model) for model in models]


def compile_testbench(folder, params_text, preset, lanes):
    """Compile the capture testbench in folder and return the binary."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "model_params.svh").write_text(params_text)
    if shutil.which("verilator") is None:
        raise CaptureError("verilator is not installed")
    sources = [str(TESTBENCH)] + [str(ROOT / name) for name in SOURCES] + cell_models()
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "capture_tb", "-j", str(BUILD_JOBS), "-CFLAGS", CFLAGS,
               f"-I{folder}", f"-GPRESET_V={preset:.9f}", f"-GLANES={lanes}", f"-GSEED={SEED}",
               "--Mdir", "obj", "-o", "capture_tb"] + sources
    log = folder / "build.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=BUILD_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CaptureError(f"verilator ran out of time in {folder}")
    binary = folder / "obj" / "capture_tb"
    if result.returncode != 0 or not binary.is_file():
        errors = [line for line in log.read_text(errors="replace").splitlines() if "%Error" in line]
        raise CaptureError(f"verilator failed in {folder}:\n" + "\n".join(errors[:20]))
    return binary


def build(params_path, workdir, trip_codes=(128,)):
    """Compile the capture testbench and the trip testbenches into workdir."""
    clock = CpuClock()
    params_path = Path(params_path)
    params = read_params(params_path)
    text = params_path.read_text()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    say(f"building the capture testbench ({LANES} lanes) from {params_path.name}")
    harness = Harness(workdir, params, compile_testbench(workdir / "capture", text, 1.0, LANES))
    for code in trip_codes:
        trip_binary(harness, code, text)
    say(f"build done, {clock.text()}")
    return harness


def trip_binary(harness, code, text=None):
    """Return the trip testbench of a code, compiled on first use with noise off and the filter preset."""
    if not 0 <= code <= 255:
        raise CaptureError(f"code {code} out of range")
    if code not in harness.trip_binaries:
        if text is None:
            text = (harness.workdir / "capture" / "model_params.svh").read_text()
        say(f"building the trip testbench at code {code}")
        harness.trip_binaries[code] = compile_testbench(harness.workdir / f"trip_{code}",
                                                        quiet_params(text), code_level(code), 1)
    return harness.trip_binaries[code]


def settings_text(lane, start_code, stop_code, wait_periods, stimuli=None, search=None):
    """Return a settings file: stimuli is a list of point lists, search is (lead, first, steps)."""
    if search is not None:
        lead, first, steps = search
        points = lead + len(steps) + 1
    else:
        points = len(stimuli[0])
    lines = [f"lane {lane}", f"points {points}", f"start_code {start_code}", f"stop_code {stop_code}",
             f"wait_periods {wait_periods}"]
    if search is not None:
        lines.append(f"search {lead} {len(steps) + 1} {first:.9f} "
                     + " ".join(f"{step:.9g}" for step in steps))
        lines.append("captures 1")
    else:
        lines.append(f"captures {len(stimuli)}")
        for index, stimulus in enumerate(stimuli):
            if len(stimulus) != points:
                raise CaptureError("every stimulus needs the same number of points")
            lines.append(f"stimulus {index} " + " ".join(f"{value:.9f}" for value in stimulus))
    return "\n".join(lines) + "\n"


def parse_output(text, points, start_code, stop_code, stimuli=None, search=False):
    """Return (captures, search rows) from a testbench output, and fail on anything unexpected.

    Every capture must give exactly one event for each point. A search row is
    (point, vin, vref, bit).
    """
    count = len(stimuli) if stimuli is not None else 1
    captures, rows = [], []
    current = None
    finished = False
    number_pattern = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
    patterns = {
        "start": re.compile(r"capture (\d+) start (" + number_pattern + r")$"),
        "end": re.compile(rf"capture (\d+) end (\d+) ({number_pattern}) ({number_pattern})$"),
        "event": re.compile(r"event (\d+) (\d+) ([01]) ([01])$"),
        "point": re.compile(rf"point (\d+) ({number_pattern}) ({number_pattern}) ([01])$"),
        "finish": re.compile(r"finish (\d+)$"),
    }
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        matched = {kind: pattern.match(line) for kind, pattern in patterns.items()}
        kind = next((name for name, found in matched.items() if found), None)
        fields = matched[kind].groups() if kind else ()
        if kind is None or finished:
            raise CaptureError(f"output line {number} not understood: {line!r}")
        if kind == "start":
            if current is not None or int(fields[0]) != len(captures):
                raise CaptureError(f"output line {number}: capture {fields[0]} out of order")
            current = {"events": {}}
        elif kind == "event":
            point, code, above, below = (int(value) for value in fields)
            if current is None or point >= points or point in current["events"]:
                raise CaptureError(f"output line {number}: unexpected event {line!r}")
            if not stop_code <= code <= start_code or (above and below) \
                    or (above and code != start_code) or (below and code != stop_code):
                raise CaptureError(f"output line {number}: inconsistent event {line!r}")
            current["events"][point] = (code, above, below)
        elif kind == "point":
            if not search or current is None:
                raise CaptureError(f"output line {number}: search row outside a search")
            rows.append((int(fields[0]), float(fields[1]), float(fields[2]), int(fields[3])))
        elif kind == "end":
            index = len(captures)
            if current is None or int(fields[0]) != index:
                raise CaptureError(f"output line {number}: capture {fields[0]} ends out of order")
            missing = [point for point in range(points) if point not in current["events"]]
            if missing:
                raise CaptureError(f"capture {index} gave no event for points {missing}")
            events = [current["events"][point] for point in range(points)]
            vin = list(stimuli[index]) if stimuli is not None else [math.nan] * points
            captures.append(Capture(start_code, stop_code, vin, [event[0] for event in events],
                                    [event[1] for event in events], [event[2] for event in events],
                                    int(fields[1]), float(fields[2])))
            current = None
        elif kind == "finish":
            if current is not None or int(fields[0]) != count or len(captures) != count:
                raise CaptureError(f"output line {number}: finish after {len(captures)} of {count} captures")
            finished = True
    if not finished:
        raise CaptureError(f"the output ends after {len(captures)} of {count} captures")
    return captures, rows


def start_run(binary, folder, settings):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "settings.txt").write_text(settings)
    output = folder / "output.txt"
    if output.exists():
        output.unlink()
    log = open(folder / "run.log", "w")
    process = subprocess.Popen([str(binary), f"+settings={folder / 'settings.txt'}", f"+out={output}"],
                               cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, log, output


def finish_runs(runs, timeout_s, label, report=True):
    """Wait for every (process, log, output) run and return each output text."""
    deadline = time.monotonic() + timeout_s
    pending = list(range(len(runs)))
    try:
        while pending:
            for index in list(pending):
                process, log, output = runs[index]
                # reap each child alone, so that its own CPU time is known while the others run
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if not pid:
                    continue
                process.returncode = os.waitstatus_to_exitcode(status)
                log.close()
                pending.remove(index)
                if process.returncode != 0:
                    tail = (output.parent / "run.log").read_text(errors="replace").splitlines()[-5:]
                    raise CaptureError(f"the testbench failed in {output.parent}:\n" + "\n".join(tail))
                if report and len(runs) > 1:
                    say(f"{label}: process {index + 1} of {len(runs)} done, "
                        f"{usage.ru_utime + usage.ru_stime:.1f} s CPU")
            if pending and time.monotonic() > deadline:
                raise CaptureError(f"the testbench ran out of time ({label})")
            if pending:
                time.sleep(0.05)
    finally:
        for process, log, _ in runs:
            if process.returncode is None:
                process.kill()
                os.wait4(process.pid, 0)
                process.returncode = -9
            log.close()
    texts = []
    for _, _, output in runs:
        if not output.is_file():
            raise CaptureError(f"the testbench wrote no {output}")
        texts.append(output.read_text())
    return texts


def trip(harness, code=128):
    """Return the model's trip (V, absolute vin) at a code, noise off and the filter preset.

    vin is moved by a successive approximation: one lead point, then seven
    decisions with steps halving from 2 mV, centred 1 mV above the code level.
    """
    clock = CpuClock()
    binary = trip_binary(harness, code)
    level = code_level(code)
    steps = corebench.SEARCH_STEPS[:-1]
    first = level + corebench.SEARCH_GUESS
    settings = settings_text(0, code, code, 0, search=(corebench.LEAD_POINTS, first, steps))
    say(f"trip at code {code}: search about {first * 1e3:.3f} mV")
    texts = finish_runs([start_run(binary, harness.workdir / "runs" / f"trip_{code}", settings)], 60, "trip")
    points = corebench.LEAD_POINTS + len(corebench.SEARCH_STEPS)
    captures, rows = parse_output(texts[0], points, code, code, search=True)
    return trip_from(captures[0], rows, code, clock)


def trip_from(capture, rows, code, clock=None):
    """Return the TripResult of one search capture and its rows."""
    points = len(capture.codes)
    if [row[0] for row in rows] != list(range(points)):
        raise CaptureError(f"the search gave rows for points {[row[0] for row in rows]}")
    vin = [row[1] for row in rows]
    vref = [row[2] for row in rows]
    bits = [row[3] for row in rows]
    for point, bit in enumerate(bits):
        if capture.above[point] != bit or capture.below[point] != 1 - bit:
            raise CaptureError(f"point {point}: the search read {bit} but the controller stored "
                               f"above {capture.above[point]} below {capture.below[point]}")
    lead = corebench.LEAD_POINTS
    decided_vin, decided_bits = vin[lead:], bits[lead:]
    try:
        tripsearch.check_path([value - decided_vin[0] for value in decided_vin], decided_bits,
                              corebench.SEARCH_STEPS, corebench.PATH_TOLERANCE)
        low, high = tripsearch.bracket(decided_vin, decided_bits, corebench.BRACKET_TOLERANCE)
    except ValueError as error:
        raise CaptureError(f"trip search at code {code}: {error}")
    result = TripResult(code, code_level(code), 0.5 * (low + high), low, high, vin, vref, bits)
    say(f"trip at code {code}: vin (mV) and decision "
        + " ".join(f"{value * 1e3:.4f}:{bit}" for value, bit in zip(decided_vin, decided_bits)))
    say(f"trip at code {code}: {result.trip * 1e3:.4f} mV, {(result.trip - result.level) * 1e3:+.4f} mV "
        f"from the level and {(result.trip - result.vref_mean) * 1e3:+.4f} mV from vref, which moved "
        f"{(vref[-1] - vref[0]) * 1e3:+.4f} mV over the search"
        + (f" ({clock.text()})" if clock else ""))
    return result


def run_captures(harness, name, stimuli, lanes, start_code=255, stop_code=0, wait_periods=WAIT_PERIODS):
    """Run the stimuli as back-to-back captures, capture j in lane j % lanes.

    Return the captures in stimulus order and, for each, its place in its lane.
    """
    if not 1 <= lanes <= harness.lanes:
        raise CaptureError(f"{lanes} lanes asked, the testbench has {harness.lanes}")
    points = len(stimuli[0])
    runs, orders = [], []
    for lane in range(lanes):
        order = list(range(lane, len(stimuli), lanes))
        orders.append(order)
        settings = settings_text(lane, start_code, stop_code, wait_periods, [stimuli[j] for j in order])
        runs.append(start_run(harness.capture_binary, harness.workdir / "runs" / f"{name}_{lane}", settings))
    say(f"{name}: {len(stimuli)} captures in {lanes} processes side by side")
    periods = 8 * wait_periods + (start_code - stop_code + 1) * (wait_periods + 1)
    sim_ms = periods * points * 50e-6 * max(len(order) for order in orders)
    texts = finish_runs(runs, 60 + 5 * sim_ms, name)
    found = [None] * len(stimuli)
    places = [None] * len(stimuli)
    for order, text in zip(orders, texts):
        lane_captures, _ = parse_output(text, points, start_code, stop_code, [stimuli[j] for j in order])
        for place, (index, capture) in enumerate(zip(order, lane_captures)):
            found[index] = capture
            places[index] = place
    return found, places


def ramp_stimuli(shifts=RAMP_SHIFTS):
    return [[RAMP_LOW_V + (point + shift / shifts) * RAMP_STEP_V for point in range(POINTS)]
            for shift in range(shifts)]


def dense_segments(segments=DENSE_SEGMENTS, points=POINTS):
    """Return the INL ramp as (stimulus, start code, stop code) segments."""
    found = []
    for segment in range(segments):
        stimulus = [DENSE_LOW_V + (segment * points + point) * DENSE_SPACING_V for point in range(points)]
        top = math.floor((stimulus[-1] - LOW_V) / LSB_V)
        bottom = math.floor((stimulus[0] - LOW_V) / LSB_V)
        start = max(0, min(255, top + SEGMENT_MARGIN_CODES))
        stop = max(0, min(255, bottom - SEGMENT_MARGIN_CODES))
        found.append((stimulus, start, stop))
    return found


def histogram_codes(capture):
    """Return the code of each point for the histogram, one below the stop code where it never turned."""
    return [capture.stop_code - 1 if below else code for code, below in zip(capture.codes, capture.below)]


def transition_levels(vins, codes, spacing):
    """Return T(1) to T(255) (V) by the ramp histogram of evenly spaced samples."""
    if len(vins) != len(codes) or len(vins) < 2:
        raise ValueError("samples and codes differ in length, or there are none")
    if not spacing > 0:
        raise ValueError("the sample spacing must be positive")
    ordered = sorted(vins)
    for below, above in zip(ordered, ordered[1:]):
        if abs(above - below - spacing) > 0.01 * spacing:
            raise ValueError(f"samples at {below:.6f} and {above:.6f} V are not {spacing * 1e3:.4f} mV apart")
    if any(code != int(code) or not -1 <= code <= 255 for code in codes):
        raise ValueError("a code is out of range")
    levels = []
    for code in range(1, 256):
        under = sum(1 for value in codes if value < code)
        if under == 0 or under == len(codes):
            raise ValueError(f"the ramp does not cross the transition of code {code}")
        levels.append(ordered[0] + spacing * under)
    return levels


def endpoint_inl(levels):
    """Return (INL of codes 1 to 255 in end-point LSB, largest magnitude).

    The line runs through T(1) and T(255), and its step (T(255) - T(1)) / 254 is
    the end-point LSB. A positive INL means a transition above the line.
    """
    if len(levels) != 255:
        raise ValueError("need the 255 transitions of codes 1 to 255")
    step = (levels[-1] - levels[0]) / 254
    if not step > 0:
        raise ValueError("the end-point line does not rise")
    inl = [(level - (levels[0] + index * step)) / step for index, level in enumerate(levels)]
    return inl, max(abs(value) for value in inl)


def endpoint_dnl(levels):
    """Return (DNL of codes 1 to 254 in end-point LSB, largest magnitude).

    The DNL of code k is the width T(k + 1) - T(k) less one end-point LSB.
    """
    if len(levels) != 255:
        raise ValueError("need the 255 transitions of codes 1 to 255")
    step = (levels[-1] - levels[0]) / 254
    if not step > 0:
        raise ValueError("the end-point line does not rise")
    dnl = [(above - below) / step - 1 for below, above in zip(levels, levels[1:])]
    return dnl, max(abs(value) for value in dnl)


def repeat_errors(first, repeated):
    """Return the points whose code in the repeated capture is more than one code from the first's."""
    if len(first.vin) != len(repeated.vin) or any(a != b for a, b in zip(first.vin, repeated.vin)):
        raise ValueError("a repeated capture must have the stimulus of the first")
    return sum(1 for before, after in zip(histogram_codes(first), histogram_codes(repeated))
               if abs(after - before) > 1)


def run_segments(harness, name, segments, lanes, workers=SEGMENT_WORKERS):
    """Run each (stimulus, start, stop) segment as one capture, workers processes at a time."""
    if not 1 <= lanes <= harness.lanes:
        raise CaptureError(f"{lanes} lanes asked, the testbench has {harness.lanes}")
    found = []
    for first in range(0, len(segments), workers):
        batch = list(enumerate(segments[first:first + workers], first))
        runs = []
        for index, (stimulus, start, stop) in batch:
            settings = settings_text(index % lanes, start, stop, WAIT_PERIODS, [stimulus])
            runs.append(start_run(harness.capture_binary, harness.workdir / "runs" / f"{name}_{index}",
                                  settings))
        periods = 8 * WAIT_PERIODS + (255 + 1) * (WAIT_PERIODS + 1)
        texts = finish_runs(runs, 60 + 5 * periods * POINTS * 50e-6, name, report=False)
        for (index, (stimulus, start, stop)), text in zip(batch, texts):
            captures, _ = parse_output(text, len(stimulus), start, stop, [stimulus])
            found.append(captures[0])
    say(f"{name}: {len(found)} segment captures, {workers} processes at a time")
    return found


def inl(harness, lanes=LANES):
    """Return the InlResult of the dense slow ramp, captured in segments.

    The repeat check runs apart, on full captures: each lane captures a coarse
    ramp from code 255 to 0 and then repeats it, so that the repeat starts from
    the reference at the bottom of the range.
    """
    clock = CpuClock()
    segments = dense_segments()
    last = segments[-1][0][-1]
    say(f"inl: ramp {DENSE_LOW_V * 1e3:.3f} to {last * 1e3:.3f} mV, {DENSE_SPACING_V / LSB_V:.3f} LSB "
        f"apart, in {len(segments)} segments of {len(segments[0][0])} points, {WAIT_PERIODS} periods a code")
    ramps = run_segments(harness, "inl", segments, lanes)
    vins = [value for capture in ramps for value in capture.vin]
    codes = [code for capture in ramps for code in histogram_codes(capture)]
    coarse = ramp_stimuli(lanes)
    full, _ = run_captures(harness, "repeat", coarse + coarse, lanes)
    try:
        levels = transition_levels(vins, codes, DENSE_SPACING_V)
        values, worst = endpoint_inl(levels)
        steps, widest = endpoint_dnl(levels)
        repeated = sum(repeat_errors(first, second) for first, second in zip(full[:lanes], full[lanes:]))
    except ValueError as error:
        raise CaptureError(f"inl: {error}")
    captures = ramps + full
    noise = sum(capture.noise_events for capture in captures)
    worst_code = max(range(255), key=lambda index: abs(values[index])) + 1
    dnl_code = max(range(254), key=lambda index: abs(steps[index])) + 1
    first_pass = [capture.first_pass_vref for capture in full]
    say(f"inl: {worst:.3f} LSB at code {worst_code} ({values[worst_code - 1]:+.3f}), "
        f"dnl {widest:.3f} LSB at code {dnl_code} ({steps[dnl_code - 1]:+.3f}), "
        f"T(1) {levels[0] * 1e3:.3f} mV, T(255) {levels[-1] * 1e3:.3f} mV")
    say(f"inl: {repeated} points more than one code from their first capture in the repeats, "
        f"{noise} noise events, vref at the first pass of the full captures {min(first_pass) * 1e3:.3f} "
        f"to {max(first_pass) * 1e3:.3f} mV ({clock.text()})")
    return InlResult(worst, values, levels, repeated, captures, noise, widest, steps)


def sine_stimulus(points=POINTS, cycles=SINE_CYCLES, dbfs=SINE_DBFS, centre=SINE_CENTRE_V, phase=SINE_PHASE):
    amplitude = FULL_SCALE_V / 2 * 10 ** (dbfs / 20)
    return [centre + amplitude * math.sin(2 * math.pi * cycles * point / points + phase)
            for point in range(points)]


def sndr_of(values, signal_bin):
    """Return the SNDR (dB) of one period of samples: the signal bin against every other bin but DC."""
    count = len(values)
    if count < 4 or not 0 < signal_bin < count / 2:
        raise ValueError("need at least four samples and a signal bin below Nyquist")
    if any(not math.isfinite(value) for value in values):
        raise ValueError("a sample is not finite")
    power = [abs(sum(value * cmath.exp(-2j * math.pi * index * point / count)
                     for point, value in enumerate(values))) ** 2
             for index in range(count)]
    signal = power[signal_bin] + power[count - signal_bin]
    rest = sum(power[1:]) - signal
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def sndr(harness):
    """Return the SNDR (dB) of a coherent -1 dBFS sine capture, codes taken at their mid-levels."""
    clock = CpuClock()
    stimulus = sine_stimulus()
    say(f"sndr: {SINE_CYCLES} cycles in {POINTS} points at {SINE_DBFS:g} dBFS about {SINE_CENTRE_V} V")
    captures, _ = run_captures(harness, "sndr", [stimulus], 1)
    codes = histogram_codes(captures[0])
    if any(code < 0 for code in codes):
        raise CaptureError("sndr: a point of the sine never turned")
    try:
        result = sndr_of([mid_level(code) for code in codes], SINE_CYCLES)
    except ValueError as error:
        raise CaptureError(f"sndr: {error}")
    say(f"sndr: {result:.2f} dB, codes {min(codes)} to {max(codes)} ({clock.text()})")
    rows = [f"{point} {vin:.6f} {code}" for point, (vin, code) in enumerate(zip(stimulus, codes))]
    (harness.workdir / "sine.txt").write_text("# point vin_v code\n" + "\n".join(rows) + "\n")
    return result


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: modelcapture.py PARAMS [WORKDIR]")
        return 2
    workdir = Path(arguments[1]) if len(arguments) == 2 else ROOT / "build" / "modelcapture"
    try:
        harness = build(arguments[0], workdir)
        found = trip(harness)
        linearity = inl(harness)
        ratio = sndr(harness)
    except CaptureError as error:
        print(f"modelcapture: {error}")
        return 1
    print(f"trip_v = {found.trip:.6f}")
    print(f"inl_lsb = {linearity.inl_lsb:.3f}")
    print(f"repeat_errors = {linearity.repeat_errors}")
    print(f"sndr_db = {ratio:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
