"""Overdrive of every sampling and reset switch in its on state."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corebench, whole  # noqa: E402
from benches.noise import figures  # noqa: E402
from tools import spicenet  # noqa: E402

TRACK = {"ph1": 1, "smp": 1, "rst2": 1, "rst3": 1, "ph2": 0, "latch": 0}
DECIDE = {"ph1": 0, "smp": 0, "rst2": 0, "rst3": 0, "ph2": 1, "latch": 0}
# the switches see the least overdrive at the top of the input range
TOP = 1.0
SWITCH_PHASES = ("ph1", "ph2", "smp", "rst2", "rst3")
SCHEMATIC = corebench.ROOT / "build" / "core" / "core.spice"


def switches(netlist_text, schematic_text):
    """Return [(device path inside core, phase)] of every sg13_hv_nmos of core.

    The netlist may hold core as a hierarchy or flat. A flat gate net named
    after an instance's port (xoos1_rst) is traced to the core net that the
    schematic connects there (rst2). A gate on any other net fails.
    """
    cells = spicenet.subcircuits(netlist_text)
    aliases = spicenet.port_map(spicenet.subcircuits(schematic_text), "core")
    found = []
    for path, nodes, model, _ in spicenet.primitives(cells, "core"):
        if model != "sg13_hv_nmos":
            continue
        if len(nodes) != 4:
            raise ValueError(f"{path} has {len(nodes)} terminals, not four")
        gate = aliases.get(nodes[1], nodes[1])
        if gate not in SWITCH_PHASES:
            raise ValueError(f"{path} has its gate on {nodes[1]}, which is no switch phase")
        found.append((path, gate))
    if not found:
        raise ValueError("no sg13_hv_nmos switch in core")
    return found


def main():
    settings = whole.environment()
    run_dir = Path(settings["SIGNOFF_DIR"])
    devices = switches(Path(settings["SIGNOFF_NETLIST"]).read_text(), SCHEMATIC.read_text())
    print(f"overdrive: {len(devices)} switches in core from its {corebench.core_source(settings)}")
    worst = None
    for state_name, state in (("track", TRACK), ("decide", DECIDE)):
        probes = [(f"{corebench.CORE}.{path}", phase) for path, phase in devices if state[phase]]
        if not probes:
            raise whole.SimulationError(f"no switch is on in the {state_name} state")
        control = "op\n" + "".join(
            f"let od{k} = @n.{path}.nsg13_hv_nmos[vgs] - @n.{path}.nsg13_hv_nmos[vth]\n"
            f"echo \"od{k} = $&od{k}\"\n"
            for k, (path, _) in enumerate(probes))
        names = [f"od{k}" for k in range(len(probes))]
        text = corebench.static_deck("* skimpass switch overdrive", settings,
                                     f"vsig vin_src 0 dc {TOP}", TOP, state, control)
        _, cpu = whole.run_one(run_dir / state_name, text, None, 600, expect=())
        values = figures(run_dir / state_name, names)
        for k, (path, phase) in enumerate(probes):
            value = values[f"od{k}"]
            print(f"overdrive: {state_name} {path} ({phase}) vgs - vth = {value:.4f} V")
            worst = value if worst is None else min(worst, value)
        print(f"overdrive: {state_name} {cpu:.1f} s of CPU", flush=True)
    print(f"min_v = {worst:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (whole.SimulationError, ValueError, OSError) as error:
        print(f"overdrive: {error}")
        sys.exit(1)
