"""Storage node coupling of the extracted core."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import whole  # noqa: E402
from tools import coupling  # noqa: E402

# couplings below this are left out of the printed list
SHOWN_FF = 0.05


def main():
    settings = whole.environment()
    netlist = Path(settings["SIGNOFF_NETLIST"])
    print(f"coupling: reading {netlist} at {settings['SIGNOFF_CORNER']}", flush=True)
    pairs = coupling.measure(netlist.read_text())

    # each storage node against every line it sees
    for pair in pairs:
        for row in pair.rows + [pair.ground]:
            if row.positive_ff > SHOWN_FF:
                print(f"{pair.positive}_{row.net}_ff = {row.positive_ff:.3f}")
            if row.negative_ff > SHOWN_FF:
                print(f"{pair.negative}_{row.mirror}_ff = {row.negative_ff:.3f}")

    # worst of each pair, ground apart
    for pair in pairs:
        row = pair.worst()
        print(f"coupling: {pair.positive}/{pair.negative} worst on {row.net} "
              f"({row.positive_ff:.3f} against {row.negative_ff:.3f} fF on {row.mirror}), "
              f"vss {pair.ground.positive_ff:.3f} against {pair.ground.negative_ff:.3f} fF")
        print(f"{pair.positive[:-1]}_mismatch_ff = {row.difference_ff:.3f}")
        print(f"{pair.positive[:-1]}_vss_mismatch_ff = {pair.ground.difference_ff:.3f}")
    pair, row = coupling.worst(pairs)
    print(f"coupling: worst is {pair.positive}/{pair.negative} on {row.net}")
    print(f"pair_mismatch_ff = {row.difference_ff:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (whole.SimulationError, ValueError, OSError) as error:
        print(f"coupling: {error}")
        sys.exit(1)
