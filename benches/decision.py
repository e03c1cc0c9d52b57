"""Decision time at 1 mV about the trip after a full-scale decision of opposite sign."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corebench, whole  # noqa: E402

OVERDRIVE = 0.001
LOW, HIGH = 0.2, 1.0
STEP_NS = 0.1

# each code's points after its trip search: (relative to the trip, volts)
PATTERNS = {
    0: [(False, HIGH), (True, -OVERDRIVE)],
    128: [(False, LOW), (True, OVERDRIVE), (False, HIGH), (True, -OVERDRIVE)],
    255: [(False, LOW), (True, OVERDRIVE)],
}


def judge(search, code, pattern, trip):
    """Return (errors, worst small-step delay in ns or None) of one code's pattern."""
    first = corebench.LEAD_POINTS + len(corebench.SEARCH_STEPS)
    errors = 0
    worst = None
    for index, (relative, volts) in enumerate(pattern):
        point = first + index
        bit, delay = search.bits[point], search.delays[point]
        if relative:
            overdrive = search.difference(point) - trip
            if abs(abs(overdrive) - OVERDRIVE) > 0.1 * OVERDRIVE:
                raise whole.SimulationError(f"code {code} point {point}: overdrive "
                                            f"{overdrive * 1e3:+.4f} mV, not 1 mV")
            want = 1 if overdrive > 0 else 0
            label = f"trip {overdrive * 1e3:+.3f} mV"
        else:
            want = 1 if volts > search.vref[point] else 0
            label = f"vin {volts:.3f} V"
        shown = "none" if delay is None else f"{delay * 1e9:.3f} ns"
        print(f"decision: code {code} point {point} {label} -> {bit} (want {want}), delay {shown}")
        if bit != want or (relative and delay is None):
            errors += 1
        elif relative:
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
        print(f"decision: code {code} trip {trip * 1e3:+.4f} mV against vref "
              f"{search.vref[corebench.LEAD_POINTS] * 1e3:.3f} mV")
        code_errors, code_worst = judge(search, code, PATTERNS[code], trip)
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
