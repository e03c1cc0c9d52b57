"""Input-referred offset of the comparator core after storage."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corebench, whole  # noqa: E402
from benches import noise  # noqa: E402
from benches.noise import figures  # noqa: E402
from tools import offsetref  # noqa: E402

CODE = 128
VREF = 0.6
TRACK = {"ph1": 1, "smp": 1, "rst2": 1, "rst3": 1, "ph2": 0, "latch": 0}
DECIDE = {"ph1": 0, "smp": 0, "rst2": 0, "rst3": 0, "ph2": 1, "latch": 0}


def without_storage(settings, folder):
    """Return the trip shift (V) that the preamps' own offsets would give with no storage."""
    vdd = float(settings["SIGNOFF_VDD"])
    names = ["vo1", "vo2", "alpha", "gain1", "gain2"]
    switch = "".join(f"alter v{name}_src dc={vdd * DECIDE[name]}\n" for name in DECIDE)
    core = corebench.CORE
    control = ("op\n"
               f"let vo1 = v({core}.o1p) - v({core}.o1n)\n"
               f"let vo2 = v({core}.o2p) - v({core}.o2n)\n"
               "echo \"vo1 = $&vo1\"\necho \"vo2 = $&vo2\"\n"
               + switch +
               "ac lin 1 1meg 1meg\n"
               f"let alpha = mag(v({core}.topn))\n"
               f"let gain1 = mag(v({core}.o1p) - v({core}.o1n)) / mag(v({core}.topn) - v({core}.topp))\n"
               f"let gain2 = mag(v({core}.o2p) - v({core}.o2n)) / mag(v({core}.a2p) - v({core}.a2n))\n"
               + "".join(f"echo \"{name} = $&{name}\"\n" for name in names[2:]))
    # the holds set the ph2 operating point of the .ac; in track the switches drive those nodes
    text = corebench.static_deck("* skimpass offset without storage", settings,
                                 f"vsig vin_src 0 dc {VREF} ac 1", VREF, TRACK, control,
                                 noise.holds(DECIDE))
    _, cpu = whole.run_one(folder, text, None, 600, expect=())
    found = figures(folder, names)
    print(f"offset: preamp outputs in track {found['vo1'] * 1e3:+.3f} mV and {found['vo2'] * 1e3:+.3f} mV, "
          f"gains {found['gain1']:.3f} and {found['gain2']:.3f}, alpha {found['alpha']:.4f} "
          f"({cpu:.1f} s of CPU)", flush=True)
    return offsetref.offset_before(found["vo1"], found["vo2"], found["gain1"], found["gain2"],
                                   found["alpha"])


def main():
    settings = whole.environment()
    run_dir = Path(settings["SIGNOFF_DIR"])
    print(f"offset: trip search at code {CODE}, {settings['SIGNOFF_CORNER']} seed "
          f"'{settings['SIGNOFF_SEED']}', core from its {corebench.core_source(settings)}", flush=True)
    # The trip is read against vref at the quiet tick, so the level needs no duty-cycle stream, whose
    # edges cost about a sixth of its CPU time.
    search = corebench.search_run(settings, run_dir / "trip", CODE, stream=False,
                                  steps=corebench.OFFSET_STEPS)
    trip = corebench.report(search, "offset:")
    decisions = len(search.steps)
    # vref is read at the quiet tick of each point, so the buffer's own offset stays out of the trip
    first, last = corebench.LEAD_POINTS, corebench.LEAD_POINTS + decisions - 1
    print(f"offset: vref {search.vref[first] * 1e3:.3f} mV at the first decision (code level "
          f"{VREF * 1e3:.3f} mV), moved {(search.vref[last] - search.vref[first]) * 1e3:+.3f} mV "
          f"by the last")
    print(f"after_mv = {trip * 1e3:.4f}")
    before = without_storage(settings, run_dir / "no_storage")
    # the latch's own offset is left out of this figure
    print(f"before_mv = {before * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (whole.SimulationError, ValueError, OSError) as error:
        print(f"offset: {error}")
        sys.exit(1)
