"""Document plots from a small run folder."""

import math

import pytest

from tools import plots


def write_step(folder, tau):
    lines = []
    for k in range(2001):
        moment = 40e-6 * k / 2000
        lines.append(f"{moment:.6e} {0.6 + 0.003125 * (1 - math.exp(-moment / tau)):.9f}")
    (folder / "step.dat").write_text("\n".join(lines) + "\n")


def test_step_plot_writes_png(tmp_path):
    print("plots: step plot of a 4 us single pole")
    write_step(tmp_path, 4e-6)
    out = tmp_path / "step.png"
    plots.step_plot(tmp_path, out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_step_plot_without_data_fails(tmp_path):
    with pytest.raises(OSError):
        plots.step_plot(tmp_path, tmp_path / "step.png")


def test_model_and_offset_plots_write_png(tmp_path):
    print("plots: INL, sine spectrum and offset histogram from small run folders")
    for corner in plots.CORNERS:
        folder = tmp_path / "model" / corner
        (folder / "capture").mkdir(parents=True)
        rows = [f"{code} {0.2 + plots.LSB * code:.6f} {0.1 * math.sin(code / 40):+.4f} "
                f"{0.05 * math.cos(code / 40) if code < 255 else math.nan:+.4f}" for code in range(1, 256)]
        (folder / "inl.txt").write_text("# code transition_v inl_lsb dnl_lsb\n" + "\n".join(rows) + "\n")
        sine = [f"{point} 0.6 {int(128 + 100 * math.sin(2 * math.pi * 7 * point / 64))}" for point in range(64)]
        (folder / "capture" / "sine.txt").write_text("# point vin_v code\n" + "\n".join(sine) + "\n")
        for seed in range(1, 4):
            sample = tmp_path / "offset" / f"{corner}_sample_{seed}"
            sample.mkdir(parents=True)
            (sample / "command.log").write_text(f"offset: search\nafter_mv = {0.1 * seed:.4f}\n")
    for name, draw, run in (("inl", plots.inl_plot, tmp_path / "model"),
                            ("sndr", plots.sndr_plot, tmp_path / "model" / "tt"),
                            ("offset", plots.offset_plot, tmp_path / "offset")):
        out = tmp_path / f"{name}.png"
        draw(run, out)
        assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_garbled_model_table_fails(tmp_path):
    folder = tmp_path / "capture"
    folder.mkdir()
    (folder / "sine.txt").write_text("# point vin_v code\n0 0.6\n")
    with pytest.raises(ValueError):
        plots.sndr_plot(tmp_path, tmp_path / "sndr.png")
    with pytest.raises(ValueError):
        plots.offset_plot(tmp_path, tmp_path / "offset.png")
