"""Comparator core runs through the IP's own bias, level shifters and reference."""

import os
from pathlib import Path

from benches import whole
from tools import decide, dutycycle, proofcheck, spicenet, tripsearch

ROOT = whole.ROOT
CORE = "xdut.xcore"

# phase edges in ticks of 2.5 ns: (rise tick, fall tick); latch rises at 19 and falls at 20
PHASES = {
    "ph1": (1, 15),
    "smp": (1, 14),
    "rst2": (1, 12),
    "rst3": (1, 13),
    "ph2": (16, 20),
    "latch": (19, 20),
}
START_NS = 5.0
QUIET_TICK = 13

# trip search: one settling point, then six decisions from 1 mV steps down to a 0.0625 mV
# bracket. It starts 1.6 mV above vref, near the trips found at every corner and code, and
# reaches 1.94 mV either side, more than four offset sigmas at every corner.
LEAD_POINTS = 1
SEARCH_STEPS = tripsearch.halving_steps(0.001, 6)
SEARCH_GUESS = 0.0016
# The offset searches stop one decision earlier, at a 0.125 mV bracket: its quantisation adds
# 0.036 mV rms, which raises a 0.25 mV sigma by 1 %.
OFFSET_STEPS = tripsearch.halving_steps(0.001, 5)
# the search reads dout 3 ns after the latch edge and moves vin within the next 0.2 ns,
# while ph1 and ph2 are both open
CAPTURE_NS = 0.5
MOVE_NS = 0.2
BRACKET_TOLERANCE = 0.0001
WINDOW_NS = 2.4
PATH_TOLERANCE = 0.00002


def core_source(settings):
    """Return "schematic" if the netlist's core is built from leaf cells, else "extracted layout"."""
    netlist = Path(settings["SIGNOFF_NETLIST"])
    cells = spicenet.subcircuits(netlist.read_text())
    if "core" not in cells:
        raise whole.SimulationError(f"{netlist} defines no subcircuit core")
    leaves = [line for line in cells["core"].lines
              if (found := spicenet.instance(line)) is not None and found[2] in cells]
    return "schematic" if leaves else "extracted layout"


def phase_source(name, vdd):
    rise, fall = PHASES[name]
    delay = START_NS + rise * whole.TICK_NS
    width = (fall - rise) * whole.TICK_NS - 0.05
    return (f"v{name}_src {name}_r 0 pulse(0 {vdd} {delay}n 50p 50p {width:.3f}n "
            f"{whole.POINT_NS}n)")


def point_ns(point, tick=0.0):
    return START_NS + point * whole.POINT_NS + tick * whole.TICK_NS


def smp_edge_ns(point):
    return point_ns(point, PHASES["smp"][1])


def latch_edge_ns(point):
    return point_ns(point, PHASES["latch"][0])


def deck_text(title, settings, vin_lines, reference_lines, phases, analysis, extra):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = Path(settings["SIGNOFF_HEADER"]).read_text()
    return f"""{title}
{header}
{whole.netlist_includes(settings)}
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and bench current
vvdd vdd 0 {{vdd}}
vvdd_dig vdd_dig 0 {{vdd}}
vvddh vddh 0 {{vddh}}
ibias vdd ibias 10u
* the bench current source with the capacitance of its pad and line
cibias ibias 0 1p

* signal through the chip's 1 kOhm source, which is taken as noiseless
{vin_lines}
rsource vin_src vin 1k noisy=0

{reference_lines}

* real-edged phases from kit buffers
{phases}
{whole.PHASE_DRIVERS}
* the analog top: bias, reference, level shifters and core
xdut vin vrefh vrefl ibias pwm ph1 ph2 smp rst2 rst3 latch dout vref vdd vddh 0 skimpass
xrx_dout dout_rx dout vdd_dig 0 sg13g2_buf_1
{extra}
.option method=gear
.control
set num_threads=1
{analysis}
.endc
.end
"""


def transient_deck(title, settings, vin_lines, code, stop_ns, analysis, extra="", stream=True):
    """Return a deck with the phases running point after point and pwm at a steady code.

    Without the stream, pwm is held low and the upper bench rail sits at the
    code level, so the real inverter, filter and buffer carry the level with
    no ripple and no pwm edges.
    """
    vdd = float(settings["SIGNOFF_VDD"])
    level = proofcheck.code_level(code)
    if stream:
        reference = f"""* bench rails and the code's duty-cycle stream through a kit buffer
vvrefh vrefh 0 1.0
vvrefl vrefl 0 0.2
{dutycycle.pwm_source("vpwm_src", "pwm_r", code, stop_ns + whole.POINT_NS, vdd)}
"""
    else:
        reference = f"""* pwm held low, upper bench rail at the code level
vvrefh vrefh 0 {level:.6f}
vvrefl vrefl 0 0.2
vpwm_src pwm_r 0 dc 0
"""
    reference += f"""xdrv_pwm pwm pwm_r vdd_dig 0 sg13g2_buf_2

* filter preset at the code level ({level:.6f} V)
{whole.preset_lines(level, settings)}"""
    phases = "\n".join(phase_source(name, vdd) for name in PHASES)
    return deck_text(title, settings, vin_lines, reference, phases, analysis, extra)


def static_deck(title, settings, vin_lines, level, state, analysis, extra=""):
    """Return a deck for an operating point, .ac or .noise with every phase held.

    state maps each phase to 0 or 1. pwm is held low and the upper bench rail
    is moved to the level, so the real inverter, filter and buffer carry it
    without a stream.
    """
    vdd = float(settings["SIGNOFF_VDD"])
    if set(state) != set(PHASES):
        raise ValueError("a static state must set every phase")
    reference = f"""* pwm held low, upper bench rail at the level
vvrefh vrefh 0 {level}
vvrefl vrefl 0 0.2
vpwm_src pwm_r 0 dc 0
xdrv_pwm pwm pwm_r vdd_dig 0 sg13g2_buf_2"""
    phases = "\n".join(f"v{name}_src {name}_r 0 dc {vdd * state[name]}" for name in PHASES)
    return deck_text(title, settings, vin_lines, reference, phases, analysis, extra)


# kinds of the points that follow a search
LEVEL, PROBE, AIMED = "level", "probe", "aimed"
# sample-and-hold window that closes at an edge
EDGE_HOLD_NS = 0.5


def hold_lines(name, moments):
    """Return a lossless sample-and-hold of vref that closes at each moment (ns).

    It tracks vref for EDGE_HOLD_NS before each moment and holds it after; the
    1 nS floor gives the held node a path for the operating point.
    """
    rows = [(0.0, 0)]
    for moment in moments:
        rows += [(moment - EDGE_HOLD_NS - 0.01, 0), (moment - EDGE_HOLD_NS, 1), (moment - 0.01, 1),
                 (moment, 0)]
    body = " ".join(f"{moment:.4f}n {value}" for moment, value in rows)
    return (f"b{name} 0 {name} i = (10m * v({name}_gate) + 1n) * (v(vref) - v({name}))\n"
            f"c{name} {name} 0 1p\n"
            f"v{name}_gate {name}_gate 0 pwl({body})\n")


def search_lines(steps, captures, points, vdd, after=()):
    """Return the bench source of vin: a successive approximation, then an optional pattern.

    The search runs in vin - vref, with vref held at each point's quiet tick.
    Point LEAD_POINTS + k is decided at SEARCH_GUESS + x_k, with x_0 = 0 and x_k
    one step of steps[k - 1] below x_(k-1) after a 1 and above it after a 0.
    Each decision is read by a flip-flop at the next point's start.

    after lists (kind, volts) for the points that follow the captures. A level
    point sits at volts. A probe sits volts from SEARCH_GUESS + x_captures above
    the quiet vref of the last search point: the hold stops after the search,
    so the level is absolute and no kick on vref reaches vin. An aimed point
    repeats the probe two points before it, moved by the difference between the
    effective vref (the mean at the smp and latch edges) of that probe and of
    the last search point. Both follow the same history, so the aimed point
    meets its overdrive at the edges although vref still carries the residual
    of the full-scale point before it.
    """
    if not 1 <= captures <= len(steps):
        raise ValueError("captures must lie between 1 and the number of steps")
    kinds = [kind for kind, _ in after]
    if any(kind not in (LEVEL, PROBE, AIMED) for kind in kinds):
        raise ValueError(f"unknown point kind in {kinds}")
    for index, kind in enumerate(kinds):
        if kind == AIMED and (index < 2 or kinds[index - 2] != PROBE
                              or after[index - 2][1] != after[index][1]):
            raise ValueError(f"aimed point {index} has no probe of its overdrive two points before")
    ticks = [point_ns(LEAD_POINTS + k) + CAPTURE_NS for k in range(1, captures + 1)]
    clocks = "\n".join(f"vsearch_clk{k} search_clk{k} 0 pwl(0 0 {moment:.4f}n 0 {moment + 0.01:.4f}n 1)"
                       for k, moment in enumerate(ticks, 1))
    analog_clocks = " ".join(f"search_clk{k}" for k in range(1, captures + 1))
    digital_clocks = " ".join(f"search_clk{k}_d" for k in range(1, captures + 1))
    flops = "\n".join(f"asearch_q{k} dout_d search_clk{k}_d NULL NULL search_q{k}_d search_nq{k}_d search_ff\n"
                      f"asearch_a{k} one_d search_clk{k}_d NULL NULL search_a{k}_d search_na{k}_d search_ff"
                      for k in range(1, captures + 1))
    digital = " ".join(f"search_q{k}_d search_a{k}_d" for k in range(1, captures + 1))
    analog = " ".join(f"search_q{k} search_a{k}" for k in range(1, captures + 1))
    terms = " + ".join(f"{steps[k - 1]:.9g}*(v(search_a{k}) - 2*v(search_q{k}))"
                       for k in range(1, captures + 1))
    searched = f"(v(search_held) + {SEARCH_GUESS:.9g} + {terms})"
    windows = []
    for point in range(min(points, LEAD_POINTS + captures)):
        begin, end = point_ns(point, QUIET_TICK - 0.4), point_ns(point, QUIET_TICK)
        windows += [(begin - 0.1, 0), (begin, 1), (end, 1), (end + 0.1, 0)]
    gate = "0 1 0.5n 1 0.6n 0 " + " ".join(f"{moment:.4f}n {value}" for moment, value in windows)
    if after:
        first = LEAD_POINTS + captures
        weights = [1.0] + [0.0 if kind == LEVEL else 1.0 for kind, _ in after]
        offsets = [0.0] + [volts for _, volts in after]
        moments = [point_ns(first + index) + CAPTURE_NS for index in range(len(after))]
        last = first - 1
        shaping = (f"vsearch_weight search_weight 0 pwl({pwl_steps(moments, weights)})\n"
                   f"vsearch_pattern search_pattern 0 pwl({pwl_steps(moments, offsets)})\n"
                   + hold_lines("search_last_smp", [smp_edge_ns(last)])
                   + hold_lines("search_last_latch", [latch_edge_ns(last)]))
        expression = f"v(search_weight) * {searched} + v(search_pattern)"
        for index, kind in enumerate(kinds):
            if kind != AIMED:
                continue
            probe = first + index - 2
            selects = [1.0 if position == index else 0.0 for position in range(len(after))]
            shaping += (hold_lines(f"search_probe{index}_smp", [smp_edge_ns(probe)])
                        + hold_lines(f"search_probe{index}_latch", [latch_edge_ns(probe)])
                        + f"vsearch_aim{index} search_aim{index} 0 pwl({pwl_steps(moments, [0.0] + selects)})\n")
            expression += (f" + v(search_aim{index}) * 0.5 * (v(search_probe{index}_smp) + "
                           f"v(search_probe{index}_latch) - v(search_last_smp) - v(search_last_latch))")
    else:
        shaping = ""
        expression = searched
    return f"""* successive approximation of vin about the trip, a bench source outside the IP
* vref is copied without load in a 1 ns window before each quiet tick and held; the 1 nS
* floor gives the held node a path for the operating point
bsearch_hold 0 search_held i = (10m * v(search_gate) + 1n) * (v(vref) - v(search_held))
csearch_hold search_held 0 1p
vsearch_gate search_gate 0 pwl({gate})
{clocks}
asearch_clocks [{analog_clocks}] [{digital_clocks}] search_clock_in
.model search_clock_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
asearch_dout [dout_rx] [dout_d] search_dout_in
.model search_dout_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
asearch_one one_d search_high
.model search_high d_pullup
{flops}
.model search_ff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
asearch_out [{digital}] [{analog}] search_out
.model search_out dac_bridge out_low=0 out_high=1 t_rise={MOVE_NS}n t_fall={MOVE_NS}n
{shaping}bsearch vin_src 0 v = {expression}"""


def pwl_steps(moments, values):
    """Return a PWL body that holds values[0], then moves to values[k + 1] at moments[k]."""
    rows = [(0.0, values[0])]
    for moment, before, after in zip(moments, values, values[1:]):
        rows.append((moment, before))
        rows.append((moment + MOVE_NS, after))
    return " ".join(f"{moment:.4f}n {value:.9g}" for moment, value in rows)


class Search:
    """Decisions, input levels and vref of one search run.

    registered holds each search decision as the search source's flip-flop
    took it, which is the decision that moved vin.
    """

    def __init__(self, folder, code, times, latch, dout, vref, vin, vdd, points, registered):
        edges = [latch_edge_ns(point) * 1e-9 for point in range(points)]
        results = decide.decide(times, latch, dout, vdd, edges, WINDOW_NS * 1e-9)
        self.folder = folder
        self.code = code
        self.bits = [bit for bit, _ in results]
        self.delays = [delay for _, delay in results]
        self.read = [level_bit(decide.value_at(times, dout, (point_ns(point + 1) + CAPTURE_NS) * 1e-9), vdd)
                     for point in range(points)]
        self.registered = {LEAD_POINTS + index: bit for index, bit in enumerate(registered)}
        quiet = [point_ns(point, QUIET_TICK) * 1e-9 for point in range(points)]
        self.vref = [decide.value_at(times, vref, moment) for moment in quiet]
        self.vin = [decide.value_at(times, vin, moment) for moment in quiet]
        self.vref_smp = [decide.value_at(times, vref, smp_edge_ns(point) * 1e-9) for point in range(points)]
        self.vref_latch = [decide.value_at(times, vref, latch_edge_ns(point) * 1e-9)
                           for point in range(points)]
        self.cpu = 0.0
        self.steps = SEARCH_STEPS

    def difference(self, point):
        return self.vin[point] - self.vref[point]

    def effective(self, point):
        """Return vin - vref with vref the mean at the smp and latch edges, the edges nearest
        the two instants that the cross-coupled input averages."""
        return self.vin[point] - 0.5 * (self.vref_smp[point] + self.vref_latch[point])

    def effective_trip(self, decisions):
        """Return the trip (V) in the effective difference, from the first decisions."""
        points = range(LEAD_POINTS, LEAD_POINTS + decisions)
        bits = [self.registered.get(point) for point in points]
        try:
            return tripsearch.trip([self.effective(point) for point in points], bits,
                                   BRACKET_TOLERANCE)
        except ValueError as error:
            raise whole.SimulationError(f"effective trip in {self.folder}: {error}")

    def late(self, decisions):
        """Return the search points whose decision was not settled within the window."""
        points = range(LEAD_POINTS, LEAD_POINTS + decisions)
        return [point for point in points if self.bits[point] != self.registered.get(point)]

    def trip(self, decisions):
        """Return the trip (V, vin - vref at the quiet tick) from the first decisions."""
        points = range(LEAD_POINTS, LEAD_POINTS + decisions)
        bits = [self.registered.get(point) for point in points]
        if any(bit not in (0, 1) for bit in bits):
            raise whole.SimulationError(f"the search in {self.folder} registered no decision "
                                        f"for every point")
        for point, bit in zip(points, bits):
            if self.read[point] is not None and self.read[point] != bit:
                raise whole.SimulationError(f"point {point} in {self.folder}: dout held {self.read[point]} "
                                            f"but the search registered {bit}")
        differences = [self.difference(point) for point in points]
        try:
            tripsearch.check_path([value - SEARCH_GUESS for value in differences], bits, self.steps,
                                  PATH_TOLERANCE)
            return tripsearch.trip(differences, bits, BRACKET_TOLERANCE)
        except ValueError as error:
            raise whole.SimulationError(f"trip search in {self.folder}: {error}")


def level_bit(value, vdd):
    """Return 1 above three quarters of vdd, 0 below a quarter, else None."""
    if value > 0.75 * vdd:
        return 1
    if value < 0.25 * vdd:
        return 0
    return None


def search_run(settings, folder, code, after=(), step_ns=0.5, stream=True, steps=SEARCH_STEPS):
    """Run a trip search at a code, followed by the after pattern, and return its Search."""
    vdd = float(settings["SIGNOFF_VDD"])
    captures = len(steps)
    points = LEAD_POINTS + captures + len(after)
    stop = point_ns(points) + 1.0
    saves = "v(latch) v(dout) v(vref) v(vin_src)"
    registers = " ".join(f"v(search_q{k})" for k in range(1, captures + 1))
    analysis = (f"save {saves} {registers}\ntran {step_ns:g}n {stop:.2f}n\n"
                f"wrdata waves.txt {saves}\nwrdata registers.txt {registers}")
    text = transient_deck(f"* skimpass core trip search at code {code}", settings,
                          search_lines(steps, captures, points, vdd, after),
                          code, stop, analysis, stream=stream)
    _, cpu = whole.run_one(folder, text, None, 1200, expect=("waves.txt", "registers.txt"))
    try:
        rows = decide.read_table(Path(folder) / "waves.txt", 4)
        columns = list(zip(*rows))
        last = decide.read_table(Path(folder) / "registers.txt", captures)[-1][1:]
        registered = [level_bit(value, 1.0) for value in last]
        found = Search(folder, code, list(columns[0]), list(columns[1]), list(columns[2]),
                       list(columns[3]), list(columns[4]), vdd, points, registered)
    except ValueError as error:
        raise whole.SimulationError(f"{folder}: {error}")
    found.cpu = cpu
    found.steps = steps
    return found


def describe(search, decisions):
    """Return one line of the search's differences and decisions, a late decision marked."""
    late = search.late(decisions)
    points = range(LEAD_POINTS, LEAD_POINTS + decisions)
    return " ".join(f"{search.difference(point) * 1e3:+.4f}:{search.registered[point]}"
                    f"{'*' if point in late else ''}"
                    for point in points)


def report(search, label):
    """Print a search's decisions and its late points, and return its trip (V)."""
    decisions = len(search.steps)
    trip = search.trip(decisions)
    print(f"{label} vin - vref (mV) at tick {QUIET_TICK} and decision {describe(search, decisions)} "
          f"({search.cpu:.1f} s of CPU)", flush=True)
    late = search.late(decisions)
    if late:
        print(f"{label} search points {late} settled after the {WINDOW_NS} ns window "
              "and count as read at the next point")
    return trip
