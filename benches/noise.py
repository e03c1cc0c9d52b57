"""Input-referred noise estimate: .noise of core and reference plus sampled kT/C."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corebench, whole  # noqa: E402
from tools import noisesum, spicenet  # noqa: E402

VREF = 0.6
TRACK_RST2 = {"ph1": 1, "smp": 1, "rst2": 1, "rst3": 1, "ph2": 0, "latch": 0}
TRACK_RST3 = {"ph1": 1, "smp": 1, "rst2": 0, "rst3": 1, "ph2": 0, "latch": 0}
DECIDE = {"ph1": 0, "smp": 0, "rst2": 0, "rst3": 0, "ph2": 1, "latch": 0}
# noise slower than about 1 MHz is common to the stored and the deciding instant, so it cancels
LOW_HZ = 1e6
REFERENCE_LOW_HZ = 10.0
SWEEP = "dec 20"
HIGH = "100g"
SCHEMATIC = corebench.ROOT / "build" / "core" / "core.spice"


def figures(folder, names):
    """Return the echoed figures of a run; a missing or unreadable one is an error."""
    found = {}
    for line in (Path(folder) / "run.log").read_text(errors="replace").splitlines():
        name, _, value = line.partition(" = ")
        if name in names:
            try:
                found[name] = float(value.split()[0])
            except (ValueError, IndexError):
                raise whole.SimulationError(f"cannot read {name} in {folder}/run.log")
            if not math.isfinite(found[name]):
                raise whole.SimulationError(f"{name} is not finite in {folder}/run.log")
    missing = [name for name in names if name not in found]
    if missing:
        raise whole.SimulationError(f"{folder}: no " + ", ".join(missing))
    return found


def noise_control(node_p, node_n):
    """Return the analyses of one state: noise at the core's nodes and at vref, and the
    transfer from vref to the core's nodes, driven by a bench current into vref."""
    differential = f"v({node_p}) - v({node_n})"
    return (f"noise v({node_p},{node_n}) vsig {SWEEP} {LOW_HZ:g} {HIGH}\n"
            "setplot noise2\nlet total_v2 = onoise_total^2\necho \"onoise_v2 = $&total_v2\"\n"
            "setplot noise1\nwrdata core_noise.txt onoise_spectrum\n"
            f"noise v(vref) vsig {SWEEP} {REFERENCE_LOW_HZ:g} {HIGH}\n"
            "setplot noise4\nlet vref_v2 = onoise_total^2\necho \"vref_v2 = $&vref_v2\"\n"
            "setplot noise3\nwrdata vref_noise.txt onoise_spectrum\n"
            "alter vsig acmag=0\nalter iinject acmag=1\n"
            f"ac {SWEEP} {REFERENCE_LOW_HZ:g} {HIGH}\n"
            f"let transfer = mag({differential}) / mag(v(vref))\n"
            "wrdata transfer.txt transfer\n")


# nodes that a state leaves floating, by the phase that resets them, and their reset level
FLOATING = {
    "smp": (("topp", "topn"), "vcm"),
    "rst2": (("a2p", "a2n"), "vcm2"),
    "rst3": (("a3p", "a3n"), "vcm3"),
}


def holds(state):
    """Return resistors that hold each floating node of a state at its end-of-track level.

    Without them the operating point leaves the top plates and the storage outputs
    wherever leakage and gmin put them (0.42 V against a 0.73 V vcm at ss_cold), and
    the preamplifiers lose their gain. 1 GOhm is noiseless and far above the
    capacitors' impedance at the 1 MHz lower edge of the noise band.
    """
    lines = []
    for phase, (nodes, level) in FLOATING.items():
        if not state[phase]:
            lines += [f"rhold_{node} {corebench.CORE}.{node} xdut.{level} 1g noisy=0" for node in nodes]
    if not lines:
        return ""
    return "* hold the floating nodes at their end-of-track level\n" + "\n".join(lines) + "\n"


def core_run(settings, folder, state, node_p, node_n, before="", names=()):
    """Return the figures of one state, with the reference's share of its output noise."""
    core = corebench.CORE
    vin = f"vsig vin_src 0 dc {VREF} ac 1"
    extra = ("* bench probe current into vref, for the transfer to the core alone\n"
             "iinject 0 vref dc 0 ac 0\n" + capacitor_probes() + holds(state))
    control = "op\n" + before + noise_control(f"{core}.{node_p}", f"{core}.{node_n}")
    text = corebench.static_deck("* skimpass noise", settings, vin, VREF, state, control, extra)
    _, cpu = whole.run_one(folder, text, None, 600,
                           expect=("core_noise.txt", "vref_noise.txt", "transfer.txt"))
    print(f"noise: {Path(folder).name} took {cpu:.1f} s of CPU", flush=True)
    found = figures(folder, ["onoise_v2", "vref_v2"] + list(names))
    found["reference_share_v2"] = reference_share(folder, found["onoise_v2"])
    return found


def reference_share(folder, total_v2):
    """Return the part of a run's output noise that reaches the core through vref."""
    try:
        frequencies, density = noisesum.read_spectrum(Path(folder) / "core_noise.txt")
        vref_frequencies, vref_density = noisesum.read_spectrum(Path(folder) / "vref_noise.txt")
        transfer_frequencies, transfer = noisesum.read_spectrum(Path(folder) / "transfer.txt")
        if len(transfer_frequencies) != len(vref_frequencies):
            raise ValueError("the transfer and the vref noise are not on the same frequencies")
        noisesum.same_frequencies(vref_frequencies, transfer_frequencies)
        picked = noisesum.same_frequencies(frequencies, vref_frequencies, LOW_HZ)
    except ValueError as error:
        raise whole.SimulationError(f"{folder}: {error}")
    integrated = noisesum.band_power(frequencies, density)
    if abs(integrated - total_v2) > 0.03 * total_v2:
        raise whole.SimulationError(f"{folder}: the spectrum integrates to {integrated:.4g} V^2, "
                                    f"ngspice to {total_v2:.4g} V^2")
    share = noisesum.band_power(frequencies, [vref_density[index] for index in picked],
                                [transfer[index] for index in picked])
    if share > total_v2:
        raise whole.SimulationError(f"{folder}: the reference share exceeds the whole output noise")
    return share


def capacitor_probes():
    """Return test capacitors with the units of one plate of the sampler and of a storage pair."""
    try:
        text = SCHEMATIC.read_text()
        sampling = noisesum.matched_plates(spicenet.plate_units(text, "scin"), "scin")
        storage = noisesum.matched_plates(spicenet.plate_units(text, "oos"), "oos")
    except (OSError, ValueError) as error:
        raise whole.SimulationError(f"capacitor units from {SCHEMATIC}: {error} (run make netlist)")
    lines = ["* test capacitors with the schematic's units, for their value at this corner",
             "vcs ncs 0 dc 0 ac 1", "vco nco 0 dc 0 ac 1"]
    for name, node, units in (("cs", "ncs", sampling), ("co", "nco", storage)):
        for index, (width, length, multiple) in enumerate(units):
            lines.append(f"x{name}{index} {node} 0 cap_cmim w={width * 1e6:.4g}u l={length * 1e6:.4g}u "
                         f"m={multiple:g}")
    return "\n".join(lines) + "\n"


def estimate(settings, run_dir):
    """Run the three states and return (terms in V^2, alpha, latch gain) of the estimate."""
    run_dir = Path(run_dir)
    kelvin = float(settings["SIGNOFF_TEMP"]) + 273.15
    core = corebench.CORE

    # gains, alpha and capacitor values in ph2, taken before the probe current is switched on
    names = ("alpha", "g_a2", "g_a3", "beta1", "beta2", "cs", "coos")
    gains = ("ac lin 1 1meg 1meg\n"
             f"let alpha = mag(v({core}.topn))\n"
             f"let g_a2 = mag(v({core}.a2p) - v({core}.a2n))\n"
             f"let g_a3 = mag(v({core}.a3p) - v({core}.a3n))\n"
             f"let beta1 = g_a2 / mag(v({core}.o1p) - v({core}.o1n))\n"
             f"let beta2 = g_a3 / mag(v({core}.o2p) - v({core}.o2n))\n"
             "let cs = mag(i(vcs)) / (2 * pi * 1e6)\n"
             "let coos = mag(i(vco)) / (2 * pi * 1e6)\n"
             + "".join(f"echo \"{name} = $&{name}\"\n" for name in names))
    decide = core_run(settings, run_dir / "decide", DECIDE, "a3p", "a3n", gains, names)
    track2 = core_run(settings, run_dir / "track_rst2", TRACK_RST2, "o1p", "o1n")
    track3 = core_run(settings, run_dir / "track_rst3", TRACK_RST3, "o2p", "o2n")

    # the reference is counted once, at vref in ph2, so its share reaching the core nodes is taken out
    for label, run in (("decide a3", decide), ("track o1", track2), ("track o2", track3)):
        print(f"noise: {label} output {run['onoise_v2']:.4g} V^2, of which {run['reference_share_v2']:.4g} "
              f"V^2 comes through vref and is left to the reference term")

    # vin reaches the preamplifier through both plates in a decision (sampled on P, live on N)
    # but through the N plate alone in this .ac, so the signal gain is twice the one measured
    gain_a2 = 2 * decide["g_a2"]
    gain_a3 = 2 * decide["g_a3"]
    values = noisesum.terms(kelvin, decide["alpha"], decide["cs"], gain_a2, gain_a3,
                            decide["beta1"], decide["beta2"], decide["coos"],
                            track2["onoise_v2"] - track2["reference_share_v2"],
                            track3["onoise_v2"] - track3["reference_share_v2"],
                            decide["onoise_v2"] - decide["reference_share_v2"],
                            decide["vref_v2"])
    print(f"noise: estimate from .noise and kT/C at {settings['SIGNOFF_CORNER']}, {kelvin:.1f} K, "
          f"core from its {corebench.core_source(settings)}")
    print(f"noise: sampling {decide['cs'] * 1e15:.2f} fF and storage {decide['coos'] * 1e15:.2f} fF "
          f"a plate at this corner")
    return values, decide["alpha"], gain_a3


def main():
    settings = whole.environment()
    values, alpha, gain_a3 = estimate(settings, settings["SIGNOFF_DIR"])
    print(f"alpha = {alpha:.4f}")
    print(f"gain_latch = {gain_a3:.3f}")
    for name, value in values.items():
        print(f"{name}_mv = {math.sqrt(value) * 1e3:.4f}")
    print(f"total_mv = {noisesum.total(values) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (whole.SimulationError, ValueError, OSError) as error:
        print(f"noise: {error}")
        sys.exit(1)
