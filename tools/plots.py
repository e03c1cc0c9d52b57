"""Plots for the documents, made from a sign-off run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import proof, whole  # noqa: E402
from tools import cosimlog, proofcheck, settle  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LSB = 0.8 / 256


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


def read_rows(path, columns):
    """Return the rows of a whitespace table with a # header, each of columns numbers."""
    rows = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            if len(fields) != columns:
                raise ValueError(f"{path}: expected {columns} columns in {line.strip()!r}")
            rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def inl_plot(run, out):
    """Draw the end-point INL and DNL of the model's slow-ramp capture at each corner."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5.5), dpi=100, sharex=True)
    for corner in CORNERS:
        rows = read_rows(Path(run) / corner / "inl.txt", 4)
        top.plot([row[0] for row in rows], [row[2] for row in rows], linewidth=1, label=corner)
        widths = [row for row in rows if row[3] == row[3]]
        bottom.plot([row[0] for row in widths], [row[3] for row in widths], linewidth=1, label=corner)
    top.axhspan(-1, 1, color="tab:green", alpha=0.1, label="INL limit")
    top.set_ylabel("INL (LSB)")
    top.set_title("Model: end-point INL and DNL of a slow ramp, 0.05 LSB a sample")
    top.legend(fontsize=8)
    bottom.set_xlim(0, 256)
    bottom.set_xlabel("code")
    bottom.set_ylabel("DNL (LSB)")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def sndr_plot(run, out):
    """Draw the spectrum of the model's 64-point sine capture, codes at their mid-levels."""
    import numpy

    rows = read_rows(Path(run) / "capture" / "sine.txt", 3)
    values = numpy.array([0.2 + LSB * (row[2] + 0.5) for row in rows])
    count = len(values)
    spectrum = numpy.abs(numpy.fft.rfft(values - values.mean())) * 2 / count
    full_scale = 0.4
    decibels = 20 * numpy.log10(numpy.maximum(spectrum, 1e-9) / full_scale)
    figure, axis = plt.subplots(figsize=(8, 4), dpi=100)
    axis.vlines(range(len(decibels)), -120, decibels, linewidth=2)
    axis.set_ylim(-90, 5)
    axis.set_xlabel("bin (one period of 64 points)")
    axis.set_ylabel("dBFS")
    axis.set_title("Model: spectrum of a -1 dBFS sine capture, 7 cycles in 64 points")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def offset_plot(run, out):
    """Draw the histogram of the offset after storage over the mismatch seeds at each corner."""
    figure, axis = plt.subplots(figsize=(8, 4), dpi=100)
    for corner in CORNERS:
        values = []
        for log in sorted(Path(run).glob(f"{corner}_sample_*/command.log")):
            found = [line.split("=")[1] for line in log.read_text().splitlines()
                     if line.startswith("after_mv =")]
            if len(found) != 1:
                raise ValueError(f"{log} has no single after_mv line")
            values.append(float(found[0]))
        if not values:
            raise ValueError(f"no offset samples at {corner} in {run}")
        axis.hist(values, bins=12, alpha=0.5, label=f"{corner} ({len(values)} seeds)")
    axis.set_xlabel("offset after storage (mV)")
    axis.set_ylabel("seeds")
    axis.set_title("Offset after storage, extracted core")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/skimpass/spec")
    proof_plot(run / "proof" / "tt", "doc/proof_tt.png")
    step_plot(run / "step" / "ss_cold", "doc/step_ss_cold.png")
    inl_plot(run / "model", "doc/inl.png")
    sndr_plot(run / "model" / "tt", "doc/sndr_tt.png")
    offset_plot(run / "offset", "doc/offset.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
