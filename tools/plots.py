"""Plots for the documents, made from a sign-off run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import proof, whole  # noqa: E402
from tools import cosimlog, proofcheck, settle  # noqa: E402


def proof_plot(run, out):
    """Draw vin, the three code levels and each stored bit of the proof at one corner."""
    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    colours = {83: "tab:blue", 129: "tab:green", 173: "tab:red"}
    first = True
    for code in proof.SINE_CODES:
        folder = Path(run) / f"sine_{code}"
        times, vin = [], []
        with open(folder / "waves.txt") as handle:
            for line in handle:
                fields = line.split()
                times.append(float(fields[0]) * 1e9)
                vin.append(float(fields[3]))
        if first:
            axis.plot(times, vin, color="0.4", linewidth=1, label="vin at the sampler")
            first = False
        level = proofcheck.code_level(code)
        axis.axhline(level, color=colours[code], linestyle="--", linewidth=0.8)
        log = cosimlog.read_log(folder / "events.txt")
        for point, bit in enumerate(log.memory):
            moment = whole.smp_edge_ns(point) + proof.NOMINAL_APERTURE_NS
            axis.plot(moment, level, marker="^" if bit else "v", color=colours[code],
                      markersize=6, linestyle="none")
        axis.text(times[-1] + 5, level, f"code {code}", color=colours[code], va="center", fontsize=8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title("Proof capture: stored bit 1 (up) or 0 (down) at each point and code")
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def step_plot(run, out):
    """Draw the one-code step of the reference and its quarter-LSB band."""
    times, values = settle.read_columns(Path(run) / "step.dat")
    lsb = 0.8 / 256
    moment, final, _ = settle.settle_time(times, values, lsb / 4, 4 * 640e-9)
    figure, axis = plt.subplots(figsize=(8, 4), dpi=100)
    axis.plot([t * 1e6 for t in times], [(v - final) / lsb for v in values], linewidth=1)
    axis.axhspan(-0.25, 0.25, color="tab:green", alpha=0.15, label="1/4 LSB band")
    axis.axvline(moment * 1e6, color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"settled at {moment * 1e6:.1f} us")
    axis.set_xlabel("time after the code change (us)")
    axis.set_ylabel("vref - final (LSB)")
    axis.set_title("Reference step from code 128 to 129")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/skimpass/spec")
    proof_plot(run / "proof" / "tt", "doc/proof_tt.png")
    step_plot(run / "step" / "ss_cold", "doc/step_ss_cold.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
