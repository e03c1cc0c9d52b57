"""Routed controller, built under a lock."""

import fcntl
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def ensure_routed(root=ROOT, timeout_s=3600):
    """Bring the routed controller up to date with make flow, and return the seconds spent.

    CI builds the flow beside the sign-offs, and the benches that read it call
    this too. The lock lets one make run the flow at a time, so a bench that
    comes early waits for that build, and make then finds it up to date.
    """
    lock = Path(root) / "build" / "flow.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    # keep the flow's make out of any calling make's job server
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    begin = time.monotonic()
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            result = subprocess.run(["make", "--no-print-directory", "flow"], cwd=root, env=env,
                                    capture_output=True, text=True, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"make flow ran out of time after {timeout_s} s") from None
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise RuntimeError(f"make flow failed:\n{tail}")
    return time.monotonic() - begin


def main():
    print("flow: bringing the routed controller up to date", flush=True)
    try:
        seconds = ensure_routed()
    except RuntimeError as error:
        print(f"flow: {error}")
        return 1
    print(f"flow: routed controller up to date after {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
