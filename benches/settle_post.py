"""Settling of the one-code step, read from step.dat."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import settle  # noqa: E402

LSB = 0.8 / 256
PERIOD = 640e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    times, values = settle.read_columns(folder / "step.dat")
    moment, final, initial = settle.settle_time(times, values, LSB / 4, 4 * PERIOD)
    step = (final - initial) / LSB
    print(f"step_lsb = {step:.4f}")
    if not 0.5 < step < 1.5:
        print(f"step: the code step moved vref by {step:.3f} LSB, not one code")
        return 1
    print(f"settle_us = {moment * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, ValueError) as error:
        print(f"step: {error}")
        sys.exit(1)
