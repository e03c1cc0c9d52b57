"""Decision time at 1 mV overdrive after a full-scale decision of opposite sign."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corebench, whole  # noqa: E402
from tools import decide  # noqa: E402

VREF = 0.6
FULL_SCALE = 0.4
OVERDRIVE = 0.001
LIMIT_NS = 2.0


def main():
    settings = whole.environment()
    run_dir = Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])
    trip = corebench.trip_search(settings, run_dir, VREF)
    print(f"trip_mv = {trip * 1e3:.4f}")

    # alternate full-scale decisions with small ones of the other sign
    pattern = [-FULL_SCALE, OVERDRIVE, FULL_SCALE, -OVERDRIVE] * 2
    levels = [trip + level for level in pattern]
    expected = [1 if level > 0 else 0 for level in pattern]
    steps = [corebench.LEAD_LEVEL] + levels
    stop = corebench.START_NS + len(steps) * whole.POINT_NS + 2.0
    analysis = (f"save v(latch) v(dout)\ntran 20p {stop:.2f}n\n"
                "wrdata waves.txt v(latch) v(dout)")
    text = corebench.core_deck("* skimpass decision", settings,
                               corebench.staircase(steps, VREF), VREF, analysis)
    _, cpu = whole.run_one(run_dir / "decide", text, None, 1200)
    rows = decide.read_table(run_dir / "decide" / "waves.txt", 2)
    times = [row[0] for row in rows]
    edges = [corebench.latch_edge_ns(point) * 1e-9 for point in range(len(steps))]
    results = decide.decide(times, [row[1] for row in rows], [row[2] for row in rows],
                            vdd, edges, 2.4e-9)[1:]

    errors = 0
    worst = 0.0
    for level, want, (bit, delay) in zip(pattern, expected, results):
        small = abs(level) < 0.01
        shown = "none" if delay is None else f"{delay * 1e9:.3f} ns"
        print(f"decision: {level * 1e3:+8.1f} mV -> {bit} (want {want}), delay {shown}")
        if bit != want:
            errors += 1
        elif small:
            if delay is None:
                errors += 1
            else:
                worst = max(worst, delay * 1e9)
    if errors:
        # an unresolved or wrong decision has no delay to report, so report the whole window
        worst = max(worst, 2.4)
    print(f"decision: {cpu:.1f} s of CPU")
    print(f"delay_ns = {worst:.4f}")
    print(f"errors = {errors}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (whole.SimulationError, ValueError, OSError) as error:
        print(f"decision: {error}")
        sys.exit(1)
