"""Decision time at 1 mV about the trip after a full-scale decision of opposite sign."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corebench, whole  # noqa: E402

OVERDRIVE = 0.001
# the effective overdrive must lie within this share of its millivolt
OVERDRIVE_TOLERANCE = 0.1
LOW, HIGH = 0.2, 1.0
# A 0.1 ns step gave the same decisions at tt, and the counted steps' delays within 3 ps, for
# 1.6 times the CPU time
STEP_NS = 0.5

LEVEL, PROBE, AIMED = corebench.LEVEL, corebench.PROBE, corebench.AIMED

# each code's points after its trip search: a full-scale level, a probe of the small step
# that follows it, the same level again, and the small step aimed from the probe
PATTERNS = {
    0: [(LEVEL, HIGH), (PROBE, -OVERDRIVE), (LEVEL, HIGH), (AIMED, -OVERDRIVE)],
    128: [(LEVEL, LOW), (PROBE, OVERDRIVE), (LEVEL, LOW), (AIMED, OVERDRIVE),
          (LEVEL, HIGH), (PROBE, -OVERDRIVE), (LEVEL, HIGH), (AIMED, -OVERDRIVE)],
    255: [(LEVEL, LOW), (PROBE, OVERDRIVE), (LEVEL, LOW), (AIMED, OVERDRIVE)],
}


def judge(search, code, pattern, trip):
    """Return (errors, worst small-step delay in ns or None) of one code's pattern.

    trip is the effective trip of the search. Every decision is printed with
    its effective overdrive, vin less the mean of vref at the smp and latch
    edges less the trip. An aimed small step must meet its overdrive within
    10 % on its own side, and counts. A probe only sets the aim of the step
    that repeats it.
    """
    first = corebench.LEAD_POINTS + len(corebench.SEARCH_STEPS)
    errors = 0
    worst = None
    for index, (kind, volts) in enumerate(pattern):
        point = first + index
        bit, delay = search.bits[point], search.delays[point]
        overdrive = search.effective(point) - trip
        if kind == AIMED:
            if abs(overdrive - volts) > OVERDRIVE_TOLERANCE * OVERDRIVE:
                raise whole.SimulationError(f"code {code} point {point}: effective overdrive "
                                            f"{overdrive * 1e3:+.4f} mV, not {volts * 1e3:+.1f} mV")
            want = 1 if volts > 0 else 0
        elif kind == LEVEL:
            want = 1 if volts > search.vref[point] else 0
        else:
            want = None
        shown = "none" if delay is None else f"{delay * 1e9:.3f} ns"
        wanted = "not counted" if want is None else f"want {want}"
        print(f"decision: code {code} point {point} {kind} effective overdrive "
              f"{overdrive * 1e3:+.4f} mV -> {bit} ({wanted}), delay {shown}")
        if want is None:
            continue
        if bit != want or (kind == AIMED and delay is None):
            errors += 1
        elif kind == AIMED:
            worst = delay * 1e9 if worst is None else max(worst, delay * 1e9)
    return errors, worst


def run_code(settings, run_dir, code):
    return corebench.search_run(settings, run_dir / f"code_{code}", code, PATTERNS[code],
                                step_ns=STEP_NS)


def main():
    settings = whole.environment()
    run_dir = Path(settings["SIGNOFF_DIR"])
    codes = sorted(PATTERNS)
    print(f"decision: trip search and pattern at codes {codes}, {settings['SIGNOFF_CORNER']}, "
          f"core from its {corebench.core_source(settings)}", flush=True)
    with ThreadPoolExecutor(max_workers=len(codes)) as pool:
        searches = list(pool.map(lambda code: run_code(settings, run_dir, code), codes))

    errors = 0
    worst = 0.0
    for code, search in zip(codes, searches):
        trip = corebench.report(search, f"decision: code {code}")
        effective = search.effective_trip(len(corebench.SEARCH_STEPS))
        print(f"decision: code {code} trip {trip * 1e3:+.4f} mV against vref "
              f"{search.vref[corebench.LEAD_POINTS] * 1e3:.3f} mV at the quiet tick, "
              f"{effective * 1e3:+.4f} mV against vref at the smp and latch edges")
        code_errors, code_worst = judge(search, code, PATTERNS[code], effective)
        if code_errors:
            # an unresolved or wrong decision has no delay, so it counts as the whole window
            code_worst = corebench.WINDOW_NS
        shown = "none" if code_worst is None else f"{code_worst:.4f}"
        print(f"decision: code {code} delay {shown} ns, {code_errors} errors")
        print(f"trip_{code}_mv = {trip * 1e3:.4f}")
        errors += code_errors
        if code_worst is None:
            raise whole.SimulationError(f"code {code} has no small-step delay")
        worst = max(worst, code_worst)
    print(f"decision: {sum(search.cpu for search in searches):.1f} s of CPU in all")
    print(f"delay_ns = {worst:.4f}")
    print(f"errors = {errors}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (whole.SimulationError, ValueError, OSError) as error:
        print(f"decision: {error}")
        sys.exit(1)
