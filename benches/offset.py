"""Input-referred offset of the comparator core after storage."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corebench, whole  # noqa: E402

VREF = 0.6


def main():
    settings = whole.environment()
    print(f"offset: trip search at {settings['SIGNOFF_CORNER']} seed '{settings['SIGNOFF_SEED']}'", flush=True)
    trip = corebench.trip_search(settings, Path(settings["SIGNOFF_DIR"]), VREF)
    print(f"after_mv = {trip * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (whole.SimulationError, ValueError, OSError) as error:
        print(f"offset: {error}")
        sys.exit(1)
