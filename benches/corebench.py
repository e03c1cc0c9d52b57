"""Comparator core runs: bias, level shifters and core with real-edged phases."""

import os
from pathlib import Path

from benches import whole
from tools import aperture, decide

ROOT = whole.ROOT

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


def phase_source(name, vdd):
    rise, fall = PHASES[name]
    delay = START_NS + rise * whole.TICK_NS
    width = (fall - rise) * whole.TICK_NS - 0.05
    return (f"v{name}_src {name}_r 0 pulse(0 {vdd} {delay}n 50p 50p {width:.3f}n "
            f"{whole.POINT_NS}n)")


def smp_edge_ns(point):
    return START_NS + point * whole.POINT_NS + PHASES["smp"][1] * whole.TICK_NS


def latch_edge_ns(point):
    return START_NS + point * whole.POINT_NS + PHASES["latch"][0] * whole.TICK_NS


def core_deck(title, settings, vin_source, vref_volts, analysis, extra="", static=None):
    """Return a deck of the core with its bias and level shifters.

    static maps every phase to 0 or 1 for an operating point, .ac or .noise
    run; without it the phases run point after point.
    """
    vdd = float(settings["SIGNOFF_VDD"])
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = Path(settings["SIGNOFF_HEADER"]).read_text()
    if static is None:
        phases = "\n".join(phase_source(name, vdd) for name in PHASES)
    else:
        phases = "\n".join(f"v{name}_src {name}_r 0 dc {vdd * static[name]}" for name in PHASES)
    return f"""{title}
{header}
.include {settings["SIGNOFF_NETLIST"]}
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and bench current
vvdd vdd 0 {{vdd}}
vvdd_dig vdd_dig 0 {{vdd}}
vvddh vddh 0 {{vddh}}
ibias vdd ibias 10u
* the bench current source with the capacitance of its pad and line
cibias ibias 0 1p

* signal through the chip's 1 kOhm source, which is taken as noiseless
{vin_source}
rsource vin_src vin 1k noisy=0

* reference input as the buffer leaves it: bench level behind its decoupling capacitor
vref_src vref_src 0 dc {vref_volts} ac 0
rref vref_src vref 200 noisy=0
cref vref 0 1.5p

* real-edged phases from kit buffers
{phases}
{whole.PHASE_DRIVERS}
* bias, level shifters and core
xbias ibias vbn vbp_h vcm vcm2 vcm3 vdd vddh 0 bias
xls_ph1 ph1 ph1_h vdd vddh 0 lshv
xls_ph2 ph2 ph2_h vdd vddh 0 lshv
xls_smp smp smp_h vdd vddh 0 lshv
xls_rst2 rst2 rst2_h vdd vddh 0 lshv
xls_rst3 rst3 rst3_h vdd vddh 0 lshv
xcore vin vref ph1_h ph2_h smp_h rst2_h rst3_h latch dout vbn vcm vcm2 vcm3 vdd 0 core
xrx dout_rx dout vdd_dig 0 sg13g2_buf_1
{extra}
.option method=gear
.control
set num_threads=1
{analysis}
.endc
.end
"""


def staircase(levels, vref_volts, first_point=0):
    """Return a PWL vin that holds vref + levels[k] through point k, changing at tick 0.5."""
    rows = []
    for point, level in enumerate(levels):
        begin = START_NS + (first_point + point) * whole.POINT_NS + 0.5 * whole.TICK_NS
        if point == 0:
            rows.append((0.0, vref_volts + level))
        else:
            rows.append((begin - 0.2, vref_volts + levels[point - 1]))
        rows.append((begin, vref_volts + level))
    body = " ".join(f"{t:.4f}n {v:.7f}" for t, v in rows)
    return f"vsig vin_src 0 pwl({body})"


LEAD_LEVEL = -0.02


def staircase_run(settings, folder, levels, vref_volts):
    """Simulate one staircase and return the decision of each level (after a lead point)."""
    vdd = float(settings["SIGNOFF_VDD"])
    steps = [LEAD_LEVEL] + list(levels)
    stop = START_NS + len(steps) * whole.POINT_NS + 2.0
    analysis = (f"save v(latch) v(dout)\ntran 0.2n {stop:.2f}n\n"
                "wrdata waves.txt v(latch) v(dout)")
    text = core_deck(f"* skimpass core staircase", settings,
                     staircase(steps, vref_volts), vref_volts, analysis)
    _, cpu = whole.run_one(folder, text, None, 1200)
    rows = decide.read_table(Path(folder) / "waves.txt", 2)
    times = [row[0] for row in rows]
    latch = [row[1] for row in rows]
    dout = [row[2] for row in rows]
    edges = [latch_edge_ns(point) * 1e-9 for point in range(len(steps))]
    results = decide.decide(times, latch, dout, vdd, edges, 2.4e-9)
    bits = [bit for bit, _ in results[1:]]
    if any(bit is None for bit in bits):
        raise whole.SimulationError(f"an undecided point in {folder}")
    return bits, cpu


def trip_search(settings, run_dir, vref_volts):
    """Return the trip point (V, vin - vref) from a coarse and a fine staircase."""
    coarse_first, coarse_step = -0.008, 0.002
    coarse = [coarse_first + k * coarse_step for k in range(8)]
    bits, cpu_coarse = staircase_run(settings, Path(run_dir) / "trip_coarse", coarse, vref_volts)
    estimate = aperture.transition(bits, coarse_first, coarse_step, rising=False)
    print(f"trip: coarse bits {''.join(map(str, bits))} -> {estimate * 1e3:.2f} mV", flush=True)
    # reach half a coarse step beyond the bracket, because a point at the trip may read either way
    fine_first, fine_step = estimate - 0.0015, 0.00025
    fine = [fine_first + k * fine_step for k in range(13)]
    bits, cpu_fine = staircase_run(settings, Path(run_dir) / "trip_fine", fine, vref_volts)
    trip = aperture.transition(bits, fine_first, fine_step, rising=False)
    print(f"trip: fine bits {''.join(map(str, bits))} -> {trip * 1e3:.3f} mV "
          f"({cpu_coarse + cpu_fine:.1f} s of CPU)", flush=True)
    return trip
