"""Whole-circuit ngspice runs with the controller in d_cosim."""

import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tools import decide, edgegrid, spicenet

ROOT = Path(__file__).resolve().parent.parent
TICK_NS = 2.5
POINT_NS = 50.0
RESET_RELEASE_NS = 3.75
# first clock edge after the reset release: tick 0 of point 0 starts here
FIRST_EDGE_NS = 5.0

# cells of the skimpass level, each drawn and taken from the sign-off netlist
DRAWN_CELLS = ["core", "reference", "bias", "lshv"]
UPPER_LEVELS = {"skimpass": ROOT / "spice" / "skimpass.spice"}


# controller outputs at the bridges, before the kit buffers
PHASE_NODES = ["ph1_r", "ph2_r", "smp_r", "rst2_r", "rst3_r", "latch_r"]
# an output leaves 1 ps after its clock edge (the d_cosim delay) and its bridge edge takes 50 ps
EDGE_OFFSET_NS = 0.026
GRID_TOLERANCE_NS = 0.01


class SimulationError(RuntimeError):
    pass


def environment():
    """Return the corner settings that the sign-off tool passes to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VDDH", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("missing " + ", ".join(missing) + " (run through signoff)")
    settings = {name: os.environ[name] for name in names}
    settings["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    return settings


def netlist_includes(settings):
    """Return the .include lines: the sign-off netlist, then the upper level.

    The sign-off netlist must define every drawn cell, and nothing else that is
    included may, because ngspice would silently simulate the first definition.
    """
    netlist = Path(settings["SIGNOFF_NETLIST"])
    names = spicenet.defined_names(netlist)
    missing = [cell for cell in DRAWN_CELLS if cell not in names]
    if missing:
        raise SimulationError(f"{netlist} defines no subcircuit {', '.join(missing)}")
    files = [path for name, path in UPPER_LEVELS.items() if name not in names]
    for path in files:
        if not path.exists():
            raise SimulationError(f"{path} is missing")
        hidden = spicenet.defined_names(path) & set(DRAWN_CELLS)
        if hidden:
            raise SimulationError(f"{path} defines {', '.join(sorted(hidden))}, which would hide "
                                  "the netlist's own")
    return "\n".join(f".include {path}" for path in [netlist] + files)


def smp_edge_ns(point):
    """Return the clock edge at which smp of a point falls (tick 14)."""
    return FIRST_EDGE_NS + point * POINT_NS + 14 * TICK_NS


def point_start_ns(point):
    return FIRST_EDGE_NS + point * POINT_NS


def controller_lines(vvp, vdd):
    """Return the clock, reset, d_cosim controller and standard-cell drivers."""
    return f"""
* 400 MHz clock of the controller, rising every 2.5 ns from 2.5 ns; it reaches no analog node
vclk_control clk_control 0 dc 1
aclk clk_control clk_d clock
.model clock d_osc cntl_array=[0 2] freq_array=[400e6 400e6] duty_cycle=0.5 init_phase=180 rise_delay=1e-12 fall_delay=1e-12

* one-tick reset and start
vrst rst_src 0 pwl(0 0 {RESET_RELEASE_NS - 0.05}n 0 {RESET_RELEASE_NS}n {vdd})
vstart start_src 0 pwl(0 0 {RESET_RELEASE_NS - 0.05}n 0 {RESET_RELEASE_NS}n {vdd})

* controller
abridge_in [rst_src start_src dout_rx] [rst_d start_d dout_d] bridge_in
.model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
actrl [clk_d rst_d start_d dout_d] [pwm_d ph1_d ph2_d smp_d rst2_d rst3_d latch_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p
abridge_out [pwm_d ph1_d ph2_d smp_d rst2_d rst3_d latch_d] [pwm_r ph1_r ph2_r smp_r rst2_r rst3_r latch_r] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* standard-cell drivers and the dout receiver
xdrv_pwm pwm pwm_r vdd_dig 0 sg13g2_buf_2
{PHASE_DRIVERS}xrx_dout dout_rx dout vdd_dig 0 sg13g2_buf_1
"""


# kit buffers from the controller's phase outputs (name_r) to the IP's phase inputs
PHASE_DRIVERS = "".join(
    f"xdrv_{name} {name} {name}_r vdd_dig 0 sg13g2_buf_{4 if name == 'latch' else 2}\n"
    for name in ("ph1", "ph2", "smp", "rst2", "rst3", "latch"))


def deck(title, settings, vin_source, cfg_points, stop_ns, preset_code, saves, extra="", after=""):
    """Return a whole-circuit deck."""
    vdd = float(settings["SIGNOFF_VDD"])
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    vvp = ROOT / "build" / "rtl" / "ctrl_cosim.vvp"
    if not vvp.exists():
        raise SimulationError(f"{vvp} is missing (run make)")
    level = 0.2 + 0.8 * preset_code / 256.0
    header = Path(settings["SIGNOFF_HEADER"]).read_text()
    save_line = " ".join(saves)
    return f"""{title}
{header}
{netlist_includes(settings)}
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, bench rails and bench current
vvdd vdd 0 {{vdd}}
vvdd_dig vdd_dig 0 {{vdd}}
vvddh vddh 0 {{vddh}}
vvrefh vrefh 0 1.0
vvrefl vrefl 0 0.2
ibias vdd ibias 10u
* the bench current source with the capacitance of its pad and line
cibias ibias 0 1p

* signal through the chip's 1 kOhm source
{vin_source}
rsource vin_src vin 1k

xdut vin vrefh vrefl ibias pwm ph1 ph2 smp rst2 rst3 latch dout vref vdd vddh 0 skimpass
{controller_lines(vvp, vdd)}
* filter preset at the code level
{preset_lines(level, settings)}
{extra}
.option method=gear
.control
set num_threads=1
save {save_line}
tran 0.2n {stop_ns}n
wrdata waves.txt {save_line}
{after}
.endc
.end
"""


def phase_saves():
    return [f"v({node})" for node in PHASE_NODES]


def check_edges(folder, columns, first, vdd):
    """Return (edges, edges off the tick grid, time reversals) of a co-simulated run.

    waves.txt holds columns values, the phase nodes from column first on. The
    shim of d_cosim cannot roll back, so an output can leave early after ngspice
    rejects a step; every phase and latch edge is therefore checked against the
    400 MHz grid, and each one off it is printed.
    """
    folder = Path(folder)
    try:
        rows = decide.read_table(folder / "waves.txt", columns)
        times = [row[0] * 1e9 for row in rows]
        count, missed = 0, []
        for offset, node in enumerate(PHASE_NODES):
            found = edgegrid.edges(times, [row[first + offset] for row in rows], vdd / 2)
            count += len(found)
            missed += [(node, moment, error) for moment, error in
                       edgegrid.off_grid([moment for moment, _ in found], TICK_NS, EDGE_OFFSET_NS,
                                         GRID_TOLERANCE_NS)]
    except ValueError as error:
        raise SimulationError(f"{folder}: {error}")
    if count == 0:
        raise SimulationError(f"{folder}: no phase edge in the run")
    reversals = edgegrid.reversals((folder / "run.log").read_text(errors="replace"))
    for node, moment, error in missed:
        print(f"note: {folder.name}: {node} edge at {moment:.4f} ns lies {error * 1e3:+.1f} ps off the tick grid")
    return count, len(missed), reversals


# joints between the rhigh segments of the reference filter: R1's three, then R2's fifteen
FILTER_JOINTS = [f"r1{letter}" for letter in "abc"] + [f"r2{letter}" for letter in "abcdefghijklmno"]


def filter_node(settings):
    """Return the node between R1 and R2 inside the reference as the netlist names it.

    The assembled schematic keeps the filter as instance xfilt (xfilt.mid), and
    the flat extraction names the net after it (xfilt_mid). An .ic or .nodeset
    on a node that does not exist is dropped with no more than a warning, so
    every joint of FILTER_JOINTS must also be in the netlist. The extraction
    takes their names from labels in the reference layout.
    """
    netlist = Path(settings["SIGNOFF_NETLIST"])
    cells = spicenet.subcircuits(netlist.read_text())
    if "reference" not in cells:
        raise SimulationError(f"{netlist} defines no subcircuit reference")
    names = {found[0] for found in map(spicenet.instance, cells["reference"].lines) if found}
    if "xfilt" in names:
        if "reffilt" not in cells:
            raise SimulationError(f"{netlist} defines no subcircuit reffilt")
        inside, lines, joints = "xfilt.", cells["reffilt"].lines, FILTER_JOINTS
    else:
        inside, lines, joints = "xfilt_", cells["reference"].lines, [f"xfilt_{joint}" for joint in FILTER_JOINTS]

    # check that every joint can be preset
    nets = {word for line in lines for word in line.lower().split()[1:] if "=" not in word}
    missing = [joint for joint in joints if joint not in nets]
    if missing:
        raise SimulationError(f"the reference in {netlist} has no net {', '.join(missing)}, so the filter "
                              "cannot be preset (run make layout)")
    return f"{inside}mid"


def preset_lines(level, settings, prefix="xdut.xref"):
    """Return the filter preset at a level.

    The node between R1 and R2 and filtered get an .ic. The filter input
    (square) and the joints between rhigh segments get a .nodeset at the
    level, because without one the operating point meets singular matrices
    and rhigh vmax warnings there and, with a long R1, stalls at ss_cold. A
    .nodeset only starts the solution, and each R1 joint still settles where
    square and mid divide R1.
    """
    mid = filter_node(settings)
    inside = mid.removesuffix("mid")
    lines = [f".ic v({prefix}.{node})={level:.6f}" for node in (mid, "filtered")]
    lines += [f".nodeset v({prefix}.{node})={level:.6f}"
              for node in ["square"] + [inside + joint for joint in FILTER_JOINTS]]
    return "\n".join(lines)


# Retry of a run that stops on a time step too small: a tighter relative tolerance
RETRIES = ["reltol=1e-4"]


def run_one(folder, text, config, timeout_s, expect=("waves.txt",)):
    """Run one deck in its own folder and return (folder, cpu seconds).

    A run that stops with a time step too small, which ngspice does now and
    then with these models (most often in the operating point at ss_cold), is
    run again with each of RETRIES in turn, and each retry is printed.
    """
    marker = ".option method=gear\n"
    if marker not in text:
        return run_once(folder, text, config, timeout_s, expect)
    for options in [""] + RETRIES:
        deck = text.replace(marker, f".option method=gear {options}\n") if options else text
        try:
            return run_once(folder, deck, config, timeout_s, expect)
        except StepError:
            if options == RETRIES[-1]:
                raise SimulationError(f"ngspice stopped on a time step too small in {folder}, "
                                      f"also with {options}")
            following = RETRIES[RETRIES.index(options) + 1] if options else RETRIES[0]
            print(f"note: {Path(folder).name} stopped on a time step too small, so it is run again "
                  f"with {following}", flush=True)


class StepError(SimulationError):
    pass


def run_once(folder, text, config, timeout_s, expect):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    if config is not None:
        (folder / "ctrl.cfg").write_text(config + "\n")
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=env)
        # reap this child alone, so its own CPU time is known while others run beside it
        deadline = time.monotonic() + timeout_s
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                process.returncode = -9
                raise SimulationError(f"ngspice ran out of time in {folder}")
            time.sleep(0.2)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text_log = (folder / "run.log").read_text(errors="replace")
    if "timestep too small" in text_log.lower():
        raise StepError(f"ngspice stopped on a time step too small in {folder}")
    if process.returncode != 0 or "simulation interrupted" in text_log.lower():
        raise SimulationError(f"ngspice failed in {folder} (see run.log)")
    for name in expect:
        if not (folder / name).exists():
            raise SimulationError(f"ngspice wrote no {name} in {folder} (see run.log)")
    return folder, cpu


def run_many(jobs, timeout_s=1500):
    """Run (folder, deck, config) jobs side by side, one thread each."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(run_one, folder, text, config, timeout_s)
                   for folder, text, config in jobs]
        return [future.result() for future in futures]
