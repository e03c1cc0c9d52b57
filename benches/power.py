"""Supply power of the whole circuit at code 128 and 20 MS/s, and of the routed controller."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import whole  # noqa: E402
from tools import ctrlpower  # noqa: E402

CODE = 128
POINTS = 20
FLOW_WORK = Path(__file__).resolve().parent.parent / "build" / "flow"


def main():
    settings = whole.environment()
    run_dir = Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])
    vddh = float(settings["SIGNOFF_VDDH"])

    # controller from its routed netlist, at 400 MHz and the typical corner whatever the analog corner
    if settings["SIGNOFF_CORNER"] != "tt":
        print(f"note: the controller's share is taken at the typical corner, not at {settings['SIGNOFF_CORNER']}")
    groups = ctrlpower.measure(FLOW_WORK, run_dir / "controller")
    controller_mw = groups["Total"]["total"] * 1e3
    print(f"power: controller sequential {groups['Sequential']['total'] * 1e3:.4f} mW, "
          f"clock {groups['Clock']['total'] * 1e3:.4f} mW, "
          f"combinational {groups['Combinational']['total'] * 1e3:.4f} mW", flush=True)

    # average both rails over 16 whole conversion points of the pass
    begin = whole.point_start_ns(1)
    end = whole.point_start_ns(17)
    stop = end + 1.0
    measures = (f"meas tran idd avg i(vvdd) from={begin}n to={end}n\n"
                f"meas tran iddh avg i(vvddh) from={begin}n to={end}n\n"
                "echo \"idd_a = $&idd\"\necho \"iddh_a = $&iddh\"")
    level = 0.2 + 0.8 * CODE / 256
    vin = f"vsig vin_src 0 sin(0.6 {0.4 * 10 ** (-1 / 20):.6f} 1.25meg 0 0 0)"
    text = whole.deck("* skimpass power", settings, vin, POINTS, stop, CODE,
                      ["v(vref)"] + whole.phase_saves() + ["vvdd#branch", "vvddh#branch"], after=measures)
    folder, cpu = whole.run_one(run_dir / "power", text, f"{POINTS} {CODE} {CODE} 0", 1500)
    edges, missed, reversals = whole.check_edges(folder, 9, 2, vdd)
    print(f"power: {edges} phase and latch edges, {missed} off the tick grid, {reversals} time reversals")
    print(f"phase_edges_off_grid = {missed}")
    print(f"time_reversals = {reversals}")
    currents = {}
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        for name in ("idd_a", "iddh_a"):
            if line.startswith(name + " ="):
                currents[name] = float(line.split("=")[1])
    if set(currents) != {"idd_a", "iddh_a"}:
        raise whole.SimulationError("the supply currents were not measured (see run.log)")
    vdd_mw = -currents["idd_a"] * vdd * 1e3
    vddh_mw = -currents["iddh_a"] * vddh * 1e3
    if vdd_mw <= 0 or vddh_mw <= 0:
        raise whole.SimulationError(f"a supply delivers no power ({vdd_mw:.4f} mW, {vddh_mw:.4f} mW)")
    print(f"power: level {level:.4f} V, {cpu:.1f} s of CPU")
    print(f"vdd_mw = {vdd_mw:.4f}")
    print(f"vddh_mw = {vddh_mw:.4f}")
    print(f"analog_mw = {vdd_mw + vddh_mw:.4f}")
    print(f"controller_mw = {controller_mw:.4f}")
    print(f"total_mw = {vdd_mw + vddh_mw + controller_mw:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"power: {error}")
        sys.exit(1)
