"""Input-referred offset of the comparator core after storage."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corebench, whole  # noqa: E402
from benches.noise import figures  # noqa: E402
from tools import offsetref  # noqa: E402

VREF = 0.6
TRACK = {"ph1": 1, "smp": 1, "rst2": 1, "rst3": 1, "ph2": 0, "latch": 0}
DECIDE = {"ph1": 0, "smp": 0, "rst2": 0, "rst3": 0, "ph2": 1, "latch": 0}


def without_storage(settings, folder):
    """Return the trip shift (V) that the preamps' own offsets would give with no storage."""
    vdd = float(settings["SIGNOFF_VDD"])
    names = ["vo1", "vo2", "alpha", "gain1", "gain2"]
    switch = "".join(f"alter v{name}_src dc={vdd * DECIDE[name]}\n" for name in DECIDE)
    control = ("op\n"
               "let vo1 = v(xcore.o1p) - v(xcore.o1n)\n"
               "let vo2 = v(xcore.o2p) - v(xcore.o2n)\n"
               "echo \"vo1 = $&vo1\"\necho \"vo2 = $&vo2\"\n"
               + switch +
               "ac lin 1 1meg 1meg\n"
               "let alpha = mag(v(xcore.topn))\n"
               "let gain1 = mag(v(xcore.o1p) - v(xcore.o1n)) / mag(v(xcore.topn) - v(xcore.topp))\n"
               "let gain2 = mag(v(xcore.o2p) - v(xcore.o2n)) / mag(v(xcore.a2p) - v(xcore.a2n))\n"
               + "".join(f"echo \"{name} = $&{name}\"\n" for name in names[2:]))
    text = corebench.core_deck("* skimpass offset without storage", settings,
                               f"vsig vin_src 0 dc {VREF} ac 1", VREF, control, static=TRACK)
    whole.run_one(folder, text, None, 600, expect=())
    found = figures(folder, names)
    print(f"offset: preamp outputs in track {found['vo1'] * 1e3:+.3f} mV and {found['vo2'] * 1e3:+.3f} mV, "
          f"gains {found['gain1']:.3f} and {found['gain2']:.3f}, alpha {found['alpha']:.4f}")
    return offsetref.offset_before(found["vo1"], found["vo2"], found["gain1"], found["gain2"],
                                   found["alpha"])


def main():
    settings = whole.environment()
    print(f"offset: trip search at {settings['SIGNOFF_CORNER']} seed '{settings['SIGNOFF_SEED']}'", flush=True)
    trip = corebench.trip_search(settings, Path(settings["SIGNOFF_DIR"]), VREF)
    print(f"after_mv = {trip * 1e3:.4f}")
    before = without_storage(settings, Path(settings["SIGNOFF_DIR"]) / "no_storage")
    # the latch's own offset is left out of this figure
    print(f"before_mv = {before * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (whole.SimulationError, ValueError, OSError) as error:
        print(f"offset: {error}")
        sys.exit(1)
