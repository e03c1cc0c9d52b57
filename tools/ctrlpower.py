"""Power of the routed controller during a simulated capture."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import stareport  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "ctrl_activity_tb.sv"
SDC = ROOT / "flow" / "skimpass_ctrl.sdc"
POWER_TCL = ROOT / "flow" / "sta_power.tcl"
SCOPE = "ctrl_activity_tb/dut"


def kit_files():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    files = {"udp": kit / "verilog" / "sg13g2_udp.v",
             "cells": kit / "verilog" / "sg13g2_stdcell.v",
             "liberty": kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"}
    for path in files.values():
        if not path.exists():
            raise RuntimeError(f"missing kit file {path}")
    return files


def results_folder(work):
    return Path(work).resolve() / "results" / "ihp-sg13g2" / "skimpass_ctrl" / "base"


def run(command, folder, log_name, timeout_s):
    """Run one tool in the folder, keep its output in a log and return the output and CPU seconds."""
    begin = os.times()
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise RuntimeError(f"missing tool {command[0]}") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{command[0]} ran out of time in {folder}") from None
    end = os.times()
    output = result.stdout + result.stderr
    (Path(folder) / log_name).write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} failed (see {Path(folder) / log_name})")
    cpu = (end.children_user - begin.children_user) + (end.children_system - begin.children_system)
    return output, cpu


def measure(work, folder, sdc=SDC):
    """Return the power groups of the routed controller in the flow folder, simulated in folder."""
    results = results_folder(work)
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    sdc = Path(sdc).resolve()
    for path in (netlist, spef, sdc, TESTBENCH, POWER_TCL):
        if not path.exists():
            raise RuntimeError(f"missing {path} (run make flow)")
    kit = kit_files()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vcd = folder / "activity.vcd"
    if vcd.exists():
        vcd.unlink()

    # simulate a capture on the routed netlist and dump its activity
    print(f"ctrl power: simulating {netlist}", flush=True)
    run(["iverilog", "-g2012", "-o", "activity.vvp", str(TESTBENCH), str(netlist),
         str(kit["udp"]), str(kit["cells"])], folder, "iverilog.log", 300)
    output, cpu = run(["vvp", "-n", "activity.vvp"], folder, "vvp.log", 600)
    for line in output.splitlines():
        if line.startswith(("ctrl_activity_tb:", "FAIL")):
            print(f"ctrl power: {line}", flush=True)
    found = re.findall(r"^ctrl_activity_tb: (\d+) failures$", output, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError("the activity testbench did not finish")
    if int(found[0]) != 0:
        raise RuntimeError(f"the routed netlist failed {found[0]} checks of the capture")
    if not vcd.exists() or vcd.stat().st_size == 0:
        raise RuntimeError("the activity testbench wrote no VCD")
    print(f"ctrl power: simulation took {cpu:.1f} s of CPU", flush=True)

    # read the activity into OpenSTA at the typical corner
    env = dict(os.environ, STA_LIBERTY=str(kit["liberty"]), STA_NETLIST=str(netlist),
               STA_SDC=str(sdc), STA_SPEF=str(spef), STA_SCOPE=SCOPE, STA_VCD=str(vcd))
    begin = os.times()
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(POWER_TCL)], cwd=folder,
                                capture_output=True, text=True, timeout=300, env=env)
    except FileNotFoundError:
        raise RuntimeError("missing tool sta") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError("sta ran out of time") from None
    end = os.times()
    report = result.stdout + result.stderr
    (folder / "power.log").write_text(report)
    if result.returncode != 0:
        raise RuntimeError(f"sta failed (see {folder / 'power.log'})")
    unannotated = stareport.unannotated_pins(report)
    if unannotated:
        raise RuntimeError(f"the VCD left {unannotated} pins without activity")
    groups = stareport.read_power(report)
    cpu = (end.children_user - begin.children_user) + (end.children_system - begin.children_system)
    print(f"ctrl power: OpenSTA took {cpu:.1f} s of CPU", flush=True)
    return groups


def main():
    if len(sys.argv) not in (3, 4):
        print("usage: ctrlpower.py FLOW_WORK_FOLDER RUN_FOLDER [SDC]")
        return 2
    begin = time.monotonic()
    groups = measure(*sys.argv[1:])
    for name in ("Sequential", "Clock", "Combinational", "Total"):
        print(f"{name.lower()}_mw = {groups[name]['total'] * 1e3:.4f}")
    print(f"ctrl power: {time.monotonic() - begin:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"ctrl power: {error}")
        sys.exit(1)
