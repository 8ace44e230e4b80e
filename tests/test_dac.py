"""Trim DAC step and half-step cell."""

import pytest

from pumob_meas.dac import half_step
from pumob_meas.logs import MeasureError


def log(mid, half, step):
    return (f"out_mid_v = {mid:.10e}\n"
            f"out_half_v = {half:.10e}\n"
            f"out_step_v = {step:.10e}\n")


def test_full_cell_gives_one():
    figures = half_step(log(1.2, 1.2 - 0.34e-3, 1.2 + 0.68e-3))
    assert figures["step_mv"] == pytest.approx(0.68, rel=1e-6)
    assert figures["half_step_shift_mv"] == pytest.approx(-0.34, rel=1e-6)
    assert figures["half_step_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_half_sized_cell_gives_one_half():
    figures = half_step(log(1.2, 1.2 - 0.17e-3, 1.2 + 0.68e-3))
    assert figures["half_step_ratio"] == pytest.approx(0.5, rel=1e-6)


def test_reversed_cell_is_negative():
    figures = half_step(log(1.2, 1.2 + 0.34e-3, 1.2 + 0.68e-3))
    assert figures["half_step_ratio"] == pytest.approx(-1.0, rel=1e-6)


def test_dead_cell_gives_zero():
    figures = half_step(log(1.2, 1.2, 1.2 + 0.68e-3))
    assert figures["half_step_ratio"] == pytest.approx(0.0, abs=1e-6)


def test_bit_zero_that_does_not_move_fails():
    with pytest.raises(MeasureError):
        half_step(log(1.2, 1.2 - 0.34e-3, 1.2))


def test_missing_point_fails():
    text = "\n".join(line for line in log(1.2, 1.1997, 1.2007).splitlines() if not line.startswith("out_half_v"))
    with pytest.raises(MeasureError):
        half_step(text)


def test_repeated_point_fails():
    with pytest.raises(MeasureError):
        half_step(log(1.2, 1.1997, 1.2007) + "out_mid_v = 1.2\n")


def test_garbled_point_fails():
    with pytest.raises(MeasureError):
        half_step(log(1.2, 1.1997, 1.2007).replace("out_step_v = 1", "out_step_v = x1"))


def test_post_command_fails_without_a_log(run_module):
    print("running the post command in an empty folder")
    result = run_module("dac")
    assert result.returncode != 0
    assert "measurement failed" in result.stderr


def test_post_command_prints_the_ratio(run_module, tmp_path):
    print("running the post command on a written log")
    (tmp_path / "run.log").write_text(log(1.2, 1.2 - 0.34e-3, 1.2 + 0.68e-3))
    result = run_module("dac")
    assert result.returncode == 0
    assert "half_step_ratio = 1" in result.stdout
