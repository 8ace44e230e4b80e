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


def write_loop_tables(folder, names):
    """Voltage and current runs of a two-pole loop, as the loop bench writes them without the board."""
    frequencies = [1e3 * 10 ** (k / 20) for k in range(121)]
    for name in names:
        voltage = ["frequency tv_re tv_im"]
        current = ["frequency ri_re ri_im"]
        for f in frequencies:
            loop = 1e4 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 30e6))
            u = 0.3 + 2e-9j * f
            a = loop * (1 + u)
            tv, ti = a + u, (1 + a) / u
            voltage.append(f"{f:.9e} {tv.real:.9e} {tv.imag:.9e}")
            current.append(f"{f:.9e} {ti.real:.9e} {ti.imag:.9e}")
        (folder / f"{name}_v.txt").write_text("\n".join(voltage) + "\n")
        (folder / f"{name}_i.txt").write_text("\n".join(current) + "\n")


def test_open_loop_plot_from_both_runs(tmp_path):
    print("loop gain without the board from the double injection tables")
    write_loop_tables(tmp_path, ["loop_l1_c32_1.2", "loop_l2_c32_1.2", "loop_l2_c0_0.5"])
    (tmp_path / "post.log").write_text("ugf_sw_pad_open_mhz = 9.5\npm_open_deg = 72.4\n")
    out = tmp_path / "open.png"
    plots.plot_loop(tmp_path, out, "12")
    assert 0 < out.stat().st_size < 80_000


def test_open_loop_plot_without_its_current_run_fails(tmp_path):
    write_loop_tables(tmp_path, ["loop_l2_c32_1.2"])
    (tmp_path / "loop_l2_c32_1.2_i.txt").unlink()
    (tmp_path / "post.log").write_text("pm_open_deg = 72.4\n")
    with pytest.raises(plots.PlotError, match="no data"):
        plots.plot_loop(tmp_path, tmp_path / "open.png", "12")


def test_open_loop_plot_without_tables_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no loop_l"):
        plots.plot_loop(tmp_path, tmp_path / "open.png", "12")
