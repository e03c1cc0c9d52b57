"""Controller cases in Icarus: start on the fast clock, one-cycle events."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/skimpass_pwm.sv", "rtl/skimpass_phase.sv", "rtl/skimpass_seq.sv", "rtl/skimpass_ctrl.sv"]


def run(bench, workdir):
    """Compile and run one self-checking testbench and return its failure count."""
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / (Path(bench).stem + ".vvp")
    sources = [str(ROOT / bench)] + [str(ROOT / name) for name in RTL]
    sources += [str(stdcell / "sg13g2_udp.v"), str(stdcell / "sg13g2_stdcell.v")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + compiled.stderr)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            cwd=workdir, timeout=600)
    print(result.stdout, end="")
    found = re.findall(r"^\S+: (\d+) failures$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise RuntimeError(f"{bench} did not report its failures")
    return int(found[0])


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_cases"))
    failures = run("tests/ctrl_start_tb.sv", workdir)
    print(f"start_failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"ctrl_cases: {error}")
        sys.exit(1)
