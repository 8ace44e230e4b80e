"""Unity-gain frequency and phase margin of the follower loop."""

import math

import pytest

from pumob_meas.logs import MeasureError
from pumob_meas.loop import phase_margin, second_pole, worst_loop

GM = "gm_10k_ms           =  9.755650e-01\ngm_6meg_ms          =  7.583640e-01\n"


def log(points, gm=GM):
    return gm + "\n".join(
        f"point_code = {code}\npoint_vin = {vin}\npoint_ugf_hz = {ugf}\npoint_phase_deg = {phase}\npoint_pole1_hz = 1000\n"
        for code, vin, ugf, phase in points)


def test_margin_of_a_known_phase():
    assert phase_margin(-120.0) == pytest.approx(60.0)
    assert phase_margin(240.0) == pytest.approx(60.0)
    assert phase_margin(-90.0) == pytest.approx(90.0)


def test_second_pole_of_a_two_pole_loop():
    # Two poles: the second at 4 times the unity-gain frequency leaves atan(4) = 76 degrees.
    margin = math.degrees(math.atan(4.0))
    assert second_pole(1e6, margin) == pytest.approx(4e6, rel=1e-6)
    assert second_pole(1e6, 95.0) == math.inf


def test_worst_of_each_figure_in_either_order():
    print("worst unity-gain frequency and margin at different points, both orders")
    first = worst_loop(log([(0, 0.5, 6e6, -120.0), (63, 1.8, 5e6, -100.0)]))
    second = worst_loop(log([(63, 1.8, 5e6, -100.0), (0, 0.5, 6e6, -120.0)]))
    for figures in (first, second):
        assert figures["ugf_mhz"] == pytest.approx(5.0)
        assert figures["ugf_worst_code"] == 63
        assert figures["ugf_worst_vin"] == 1.8
        assert figures["pm_deg"] == pytest.approx(60.0)
        assert figures["pm_worst_code"] == 0
        assert figures["pm_worst_vin"] == 0.5
        assert "branch_min_ua" not in figures


def test_incomplete_points_fail():
    text = log([(0, 0.5, 6e6, -120.0)]).replace("point_phase_deg = -120.0\n", "")
    with pytest.raises(MeasureError):
        worst_loop(text)


def test_garbled_number_fails():
    with pytest.raises(MeasureError):
        worst_loop(log([(0, 0.5, "nan", -120.0)]))


def test_missing_transconductance_fails():
    with pytest.raises(MeasureError):
        worst_loop(log([(0, 0.5, 6e6, -120.0)], gm=GM.splitlines()[0] + "\n"))


def test_garbled_transconductance_fails():
    with pytest.raises(MeasureError):
        worst_loop(log([(0, 0.5, 6e6, -120.0)], gm=GM.replace("7.583640e-01", "failed")))


def test_post_command_fails_without_a_log(run_module):
    print("running the post command in an empty folder")
    result = run_module("loop")
    assert result.returncode != 0
    assert "measurement failed" in result.stderr
