"""Controller logic bench around the model, and its reset test."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/skimpass_pwm.sv", "rtl/skimpass_phase.sv", "rtl/skimpass_seq.sv", "rtl/skimpass_ctrl.sv"]
MODEL = ["model/skimpass_reference_model.sv", "model/skimpass_comparator_model.sv",
         "model/skimpass_model.sv"]
# Verilator's default flags; never -march=native
CFLAGS = "-O1"


class LogicError(RuntimeError):
    pass


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for model in models:
        if not model.is_file():
            raise LogicError(f"missing kit cell model {model}")
    return [str(model) for model in models]


def last_count(text, pattern, what):
    """Return the one count that pattern finds in text, or fail."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"{what}: expected one summary line, found {len(found)}")
    return int(found[0])


def failures_of(text):
    return last_count(text, r"^logic_tb: (\d+) failures$", "logic bench")


def unknowns_of(text):
    return last_count(text, r"^reset_tb: (\d+) unknown output bits$", "reset test")


def run(command, cwd, timeout_s, what):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout_s)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"{what}: {error}")
    if result.returncode != 0:
        raise LogicError(f"{what} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def logic_bench(folder, rtl_root=ROOT):
    """Build and run the Verilator bench, and return its failure count."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / "tests/logic_tb.sv")] + [str(ROOT / name) for name in MODEL]
    sources += [str(Path(rtl_root) / name) for name in RTL] + cell_models()
    print("logic: building the bench in Verilator", flush=True)
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--top-module", "logic_tb", "-j", "1", "-CFLAGS", CFLAGS, "--Mdir", "obj_logic",
         "-o", "logic_tb"] + sources, folder, 600, "verilator")
    print("logic: running the capture cases", flush=True)
    text = run([str(folder / "obj_logic/logic_tb")], folder, 600, "logic bench")
    print(text, end="")
    return failures_of(text)


def reset_test(folder, rtl_root=ROOT):
    """Run the reset test in Icarus, and return the number of unknown output bits."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / "tests/reset_tb.sv")] + [str(Path(rtl_root) / name) for name in RTL]
    sources += cell_models()
    print("logic: reset test in Icarus", flush=True)
    run(["iverilog", "-g2012", "-o", "reset_tb.vvp"] + sources, folder, 300, "iverilog")
    text = run(["vvp", "-n", "reset_tb.vvp"], folder, 300, "reset test")
    print("\n".join(line for line in text.splitlines() if line.startswith("reset_tb")))
    return unknowns_of(text)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    began = time.time()
    failures = logic_bench(folder)
    unknowns = reset_test(folder)
    print(f"logic: {time.time() - began:.1f} s in all")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicError as error:
        print(f"logic: {error}")
        sys.exit(1)
