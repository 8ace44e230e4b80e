"""Datasheet plots."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STEP = ROOT / "tests" / "cases" / "plots" / "step.txt"

sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402


def test_known_columns():
    print("columns of a wrdata file by name")
    table = plots.read_wrdata(STEP)
    assert list(table) == ["time", "v(src)", "v(pad)"]
    assert table["time"][2] == pytest.approx(1.01e-6)
    assert table["v(src)"][2] == pytest.approx(1.5)
    assert table["v(pad)"][-2] == pytest.approx(1.501)


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no data"):
        plots.read_wrdata(tmp_path / "absent.txt")


def test_file_without_names_fails(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("\n".join(STEP.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(plots.PlotError, match="no vector names"):
        plots.read_wrdata(path)


def test_ragged_or_garbled_line_fails(tmp_path):
    lines = STEP.read_text().splitlines()
    path = tmp_path / "ragged.txt"
    path.write_text("\n".join(lines[:3] + [lines[3].rsplit(None, 1)[0]] + lines[4:]) + "\n")
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_wrdata(path)
    path.write_text("\n".join(lines[:3] + [lines[3].replace("1.5000000000e+00", "nan", 1)] + lines[4:]) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(path)


def test_step_plot_is_small(tmp_path):
    print("a step plot from the case file")
    out = tmp_path / "step.png"
    plots.plot_step([("pad", STEP)], "case step", out)
    assert 0 < out.stat().st_size < 80_000


def test_model_plot_without_runs_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no model run"):
        plots.plot_model(str(tmp_path / "none*"), tmp_path / "model.png")
