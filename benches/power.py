"""Supply power of the whole circuit at code 128 and 20 MS/s."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import whole  # noqa: E402

CODE = 128
POINTS = 20


def main():
    settings = whole.environment()
    run_dir = Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])
    vddh = float(settings["SIGNOFF_VDDH"])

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
                      ["v(vref)", "vvdd#branch", "vvddh#branch"], after=measures)
    folder, cpu = whole.run_one(run_dir / "power", text, f"{POINTS} {CODE} {CODE} 0", 1500)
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
    # the controller's share needs its synthesized netlist, which is not built yet, so no total is printed
    print("power: controller not synthesized, so total_mw is not printed")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (whole.SimulationError, ValueError, OSError) as error:
        print(f"power: {error}")
        sys.exit(1)
