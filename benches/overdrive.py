"""Overdrive of every sampling and reset switch in its on state."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corebench, whole  # noqa: E402
from benches.noise import figures  # noqa: E402

TRACK = {"ph1": 1, "smp": 1, "rst2": 1, "rst3": 1, "ph2": 0, "latch": 0}
DECIDE = {"ph1": 0, "smp": 0, "rst2": 0, "rst3": 0, "ph2": 1, "latch": 0}
# the switches see the least overdrive at the top of the input range
TOP = 1.0
INSTANCES = {"scin": ["xcore.xscin"], "oos": ["xcore.xoos1", "xcore.xoos2"]}
RESET_PHASE = {"xcore.xoos1": "rst2", "xcore.xoos2": "rst3"}


def switches(netlist_text):
    """Return [(cell, device, gate port)] of the hv NMOS switches in scin and oos."""
    found = []
    cell = None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1] if words[1] in INSTANCES else None
            continue
        if words[0].lower() == ".ends":
            cell = None
            continue
        if cell and len(words) > 5 and words[5] == "sg13_hv_nmos":
            found.append((cell, words[0].lower(), words[2]))
    if not found:
        raise ValueError("no hv switches found in scin and oos")
    return found


def main():
    settings = whole.environment()
    run_dir = Path(settings["SIGNOFF_DIR"])
    devices = switches(Path(settings["SIGNOFF_NETLIST"]).read_text())
    worst = None
    for state_name, state in (("track", TRACK), ("decide", DECIDE)):
        probes = []
        for cell, device, gate in devices:
            for instance in INSTANCES[cell]:
                phase = RESET_PHASE.get(instance, gate) if gate == "rst" else gate
                if phase not in state:
                    raise ValueError(f"switch {instance}.{device} has an unknown gate {gate}")
                if state[phase]:
                    probes.append((f"{instance}.{device}", f"{instance}.{device}.nsg13_hv_nmos"))
        if not probes:
            raise whole.SimulationError(f"no switch is on in the {state_name} state")
        control = "op\n" + "".join(
            f"let od{k} = @n.{path}[vgs] - @n.{path}[vth]\necho \"od{k} = $&od{k}\"\n"
            for k, (_, path) in enumerate(probes))
        names = [f"od{k}" for k in range(len(probes))]
        text = corebench.core_deck("* skimpass switch overdrive", settings,
                                   f"vsig vin_src 0 dc {TOP}", TOP, control, static=state)
        whole.run_one(run_dir / state_name, text, None, 600, expect=())
        values = figures(run_dir / state_name, names)
        for k, (label, _) in enumerate(probes):
            value = values[f"od{k}"]
            print(f"overdrive: {state_name} {label} vgs - vth = {value:.4f} V")
            worst = value if worst is None else min(worst, value)
    print(f"min_v = {worst:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (whole.SimulationError, ValueError, OSError) as error:
        print(f"overdrive: {error}")
        sys.exit(1)
