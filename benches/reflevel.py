"""Reference level at the model's six codes, on the reference and bias alone."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import whole  # noqa: E402
from tools import decide, dutycycle, reffit  # noqa: E402

CODES = (0, 8, 16, 128, 240, 255)
LSB = reffit.SWING / 256
# a 0.2 ns step moved the level terms of the whole circuit by under 0.01 mV at tt
STEP_NS = 0.5
# one period from half a cycle after 200 ns, so that the window ends fall between pwm edges
START_NS = 200.0 + 0.5 * reffit.CYCLE_NS
STOP_NS = START_NS + reffit.PERIOD_NS + 1.0
WORKERS = 3


def deck(settings, code):
    vdd = float(settings["SIGNOFF_VDD"])
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = Path(settings["SIGNOFF_HEADER"]).read_text()
    level = reffit.code_level(code)
    saves = "v(xref.square) v(xref.filtered) v(vref)"
    return f"""* skimpass reference level at code {code}
{header}
.include {settings["SIGNOFF_NETLIST"]}
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, bench rails and bench current
vvdd vdd 0 {{vdd}}
vvddh vddh 0 {{vddh}}
vvrefh vrefh 0 1.0
vvrefl vrefl 0 0.2
ibias vdd ibias 10u
cibias ibias 0 1p
xbias ibias vbn vbp vcm vcm2 vcm3 vdd vddh 0 bias

* the code's duty-cycle stream from a controller output cell
{dutycycle.pwm_source("vpwm_src", "pwm_r", code, STOP_NS + reffit.CYCLE_NS, vdd)}
xdrv_pwm pwm pwm_r vdd 0 sg13g2_buf_2
xref pwm vrefh vrefl vbp vref vdd vddh 0 reference

* both sampling capacitors behind closed switches
xswp topp vddh vref 0 sg13_hv_nmos w=4u l=0.45u ng=2 m=1
xswn topn vddh vref 0 sg13_hv_nmos w=4u l=0.45u ng=2 m=1
xcp topp 0 cap_cmim w=10e-6 l=10e-6 m=1
xcn topn 0 cap_cmim w=10e-6 l=10e-6 m=1

* filter preset at the code level
{whole.preset_lines(level, settings, "xref")}
.option method=gear
.control
set num_threads=1
save {saves}
tran {STEP_NS:g}n {STOP_NS:.2f}n
wrdata levels.txt {saves}
.endc
.end
"""


def level_run(settings, folder, code):
    """Return (static error, buffer offset) in V of one code, and the run's CPU time.

    The static error is the mean of the inverter output over one period less
    the code level, which is where the filter settles. The buffer offset is
    vref less the filter output over the same period.
    """
    _, cpu = whole.run_one(folder, deck(settings, code), None, 600, expect=("levels.txt",))
    start, stop = START_NS * 1e-9, (START_NS + reffit.PERIOD_NS) * 1e-9
    try:
        rows = decide.read_table(Path(folder) / "levels.txt", 3)
        times, square, filtered, vref = (list(column) for column in zip(*rows))
        static = reffit.window_mean(times, square, start, stop) - reffit.code_level(code)
        buffer = reffit.window_mean(times, vref, start, stop) - reffit.window_mean(times, filtered, start, stop)
    except ValueError as error:
        raise whole.SimulationError(f"{folder}: {error}")
    return static, buffer, cpu


def main():
    settings = whole.environment()
    run_dir = Path(settings["SIGNOFF_DIR"])
    print(f"reflevel: codes {list(CODES)} at {settings['SIGNOFF_CORNER']}, "
          f"{WORKERS} runs side by side", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda code: level_run(settings, run_dir / f"code_{code}", code), CODES))
    worst = 0.0
    for code, (static, buffer, cpu) in zip(CODES, results):
        error = (static + buffer) / LSB
        print(f"reflevel: code {code:3d} pulses {reffit.pulse_count(code):2d} static {static * 1e3:+.4f} mV, "
              f"buffer {buffer * 1e3:+.4f} mV, level error {error:+.4f} LSB ({cpu:.1f} s of CPU)")
        print(f"error_{code}_lsb = {error:.4f}")
        worst = max(worst, abs(error))
    print(f"level_error_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (whole.SimulationError, ValueError, OSError) as error:
        print(f"reflevel: {error}")
        sys.exit(1)
