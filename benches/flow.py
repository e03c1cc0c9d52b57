"""Routed timing and route violations of the controller."""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import stareport  # noqa: E402

WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "skimpass_ctrl" / "base"
METRICS = WORK / "logs" / "ihp-sg13g2" / "skimpass_ctrl" / "base" / "5_2_route.json"
SDC = ROOT / "flow" / "skimpass_ctrl.sdc"
TIMING_TCL = ROOT / "flow" / "sta_timing.tcl"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def time_corner(corner, liberty, folder):
    """Time the routed design at one corner in its own OpenSTA session and return its slacks."""
    env = dict(os.environ, STA_LIBERTY=str(liberty), STA_NETLIST=str(RESULTS / "6_final.v"),
               STA_SDC=str(SDC), STA_SPEF=str(RESULTS / "6_final.spef"))
    log = folder / f"timing_{corner}.log"
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TIMING_TCL)], cwd=folder,
                                capture_output=True, text=True, timeout=600, env=env)
    except FileNotFoundError:
        raise RuntimeError("missing tool sta") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"sta ran out of time at the {corner} corner") from None
    report = result.stdout + result.stderr
    log.write_text(report)
    if result.returncode != 0:
        raise RuntimeError(f"sta failed at the {corner} corner (see {log})")
    unannotated = stareport.unannotated_drivers(report)
    if unannotated:
        print(f"note: {unannotated} drivers at the {corner} corner have no parasitics (see {log})")
    return stareport.read_slacks(report)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    for path in [RESULTS / "6_final.v", RESULTS / "6_final.spef", METRICS, SDC, TIMING_TCL] + \
            [kit / name for name in CORNERS.values()]:
        if not path.exists():
            raise RuntimeError(f"missing {path} (run make flow)")

    # time each corner in a session of its own
    slacks = {}
    for corner, name in CORNERS.items():
        begin = time.monotonic()
        print(f"flow: timing the routed design at the {corner} corner", flush=True)
        slacks[corner] = time_corner(corner, kit / name, folder)
        print(f"flow: {corner} setup slack {slacks[corner]['setup']:.3f} ns, "
              f"hold slack {slacks[corner]['hold']:.3f} ns, {time.monotonic() - begin:.1f} s", flush=True)
    worst = stareport.worst_slacks(slacks)

    violations = stareport.route_violations(METRICS)
    print(f"flow: worst setup at the {worst['setup'][1]} corner, worst hold at the {worst['hold'][1]} corner")
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"flow: {error}")
        sys.exit(1)
