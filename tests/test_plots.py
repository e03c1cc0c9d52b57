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
