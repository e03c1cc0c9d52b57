"""Input-referred noise estimate: .noise of core and reference plus sampled kT/C."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corebench, whole  # noqa: E402
from tools import noisesum  # noqa: E402

VREF = 0.6
TRACK_RST2 = {"ph1": 1, "smp": 1, "rst2": 1, "rst3": 1, "ph2": 0, "latch": 0}
TRACK_RST3 = {"ph1": 1, "smp": 1, "rst2": 0, "rst3": 1, "ph2": 0, "latch": 0}
DECIDE = {"ph1": 0, "smp": 0, "rst2": 0, "rst3": 0, "ph2": 1, "latch": 0}
# noise slower than about 1 MHz is common to the stored and the deciding instant, so it cancels
LOW_HZ = "1meg"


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


def noise_control(node_p, node_n, low):
    return (f"noise v({node_p},{node_n}) vsig dec 20 {low} 100g\n"
            "setplot noise2\nlet total_v2 = onoise_total^2\n"
            "echo \"onoise_v2 = $&total_v2\"\n")


def core_run(settings, folder, state, control, names):
    vin = f"vsig vin_src 0 dc {VREF} ac 1"
    text = corebench.core_deck("* skimpass noise", settings, vin, VREF,
                               "op\n" + control, extra=test_caps(settings), static=state)
    whole.run_one(folder, text, None, 600, expect=())
    return figures(folder, names)


def test_caps(settings):
    netlist = Path(settings["SIGNOFF_NETLIST"]).read_text()
    sample_w, sample_l = noisesum.cap_size(netlist, "scin")
    oos_w, oos_l = noisesum.cap_size(netlist, "oos")
    return (f"* test capacitors of the drawn sizes, for their value at this corner\n"
            f"vcs ncs 0 dc 0 ac 1\nxcs ncs 0 cap_cmim w={sample_w * 1e6:.4g}u l={sample_l * 1e6:.4g}u m=1\n"
            f"vco nco 0 dc 0 ac 1\nxco nco 0 cap_cmim w={oos_w * 1e6:.4g}u l={oos_l * 1e6:.4g}u m=1\n")


def reference_run(settings, folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = Path(settings["SIGNOFF_HEADER"]).read_text()
    text = f"""* skimpass reference noise
{header}
.include {settings["SIGNOFF_NETLIST"]}
.include {whole.ROOT}/spice/reference.spice
vvdd vdd 0 {{vdd}}
vvddh vddh 0 {{vddh}}
vvrefh vrefh 0 1.0
vvrefl vrefl 0 0.2 ac 1
ibias vdd ibias 10u
* the bench current source with the capacitance of its pad and line
cibias ibias 0 1p
vpwm pwm 0 dc {{vdd}}
xbias ibias vbn vbp_h vcm vcm2 vcm3 vdd vddh 0 bias
xref pwm vrefh vrefl vbp_h vref vddh 0 reference
* two sampling capacitors through their switches load the buffer
rload1 vref load1 2k noisy=0
xload1 load1 0 cap_cmim w=9.95u l=9.95u m=1
.control
set num_threads=1
op
noise v(vref) vvrefl dec 20 10 100g
setplot noise2
let total_v2 = onoise_total^2
echo "onoise_v2 = $&total_v2"
.endc
.end
"""
    whole.run_one(folder, text, None, 600, expect=())
    return figures(folder, ["onoise_v2"])


def main():
    settings = whole.environment()
    run_dir = Path(settings["SIGNOFF_DIR"])
    kelvin = float(settings["SIGNOFF_TEMP"]) + 273.15

    # gains, alpha and capacitor values in ph2
    gains = ("ac lin 1 1meg 1meg\n"
             "let alpha = mag(v(xcore.topn))\n"
             "let g_a2 = mag(v(xcore.a2p) - v(xcore.a2n))\n"
             "let g_a3 = mag(v(xcore.a3p) - v(xcore.a3n))\n"
             "let beta1 = g_a2 / mag(v(xcore.o1p) - v(xcore.o1n))\n"
             "let beta2 = g_a3 / mag(v(xcore.o2p) - v(xcore.o2n))\n"
             "let cs = mag(i(vcs)) / (2 * pi * 1e6)\n"
             "let coos = mag(i(vco)) / (2 * pi * 1e6)\n"
             + "".join(f"echo \"{name} = $&{name}\"\n"
                       for name in ("alpha", "g_a2", "g_a3", "beta1", "beta2", "cs", "coos")))
    decide = core_run(settings, run_dir / "decide", DECIDE,
                      gains + noise_control("xcore.a3p", "xcore.a3n", LOW_HZ),
                      ["alpha", "g_a2", "g_a3", "beta1", "beta2", "cs", "coos", "onoise_v2"])
    track2 = core_run(settings, run_dir / "track_rst2", TRACK_RST2,
                      noise_control("xcore.o1p", "xcore.o1n", LOW_HZ), ["onoise_v2"])
    track3 = core_run(settings, run_dir / "track_rst3", TRACK_RST3,
                      noise_control("xcore.o2p", "xcore.o2n", LOW_HZ), ["onoise_v2"])
    reference = reference_run(settings, run_dir / "reference")

    # vin reaches the preamplifier through both plates in a decision (sampled on P, live on N)
    # but through the N plate alone in this .ac, so the signal gain is twice the one measured
    gain_a2 = 2 * decide["g_a2"]
    gain_a3 = 2 * decide["g_a3"]
    values = noisesum.terms(kelvin, decide["alpha"], decide["cs"], gain_a2, gain_a3,
                            decide["beta1"], decide["beta2"], decide["coos"],
                            track2["onoise_v2"], track3["onoise_v2"], decide["onoise_v2"],
                            reference["onoise_v2"])
    print(f"noise: estimate from .noise and kT/C at {settings['SIGNOFF_CORNER']}, {kelvin:.1f} K")
    print(f"alpha = {decide['alpha']:.4f}")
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
