"""Least open-loop gain, headroom and recycled diode currents."""

import pytest

from pumob_meas.gain import HEADROOM, diode_currents, gain_figures, least_gain, least_headroom
from pumob_meas.logs import MeasureError


def gain_log(points):
    return "\n".join(f"point_code = {code}\npoint_vout = {vout}\npoint_gain_db = {gain}" for code, vout, gain in points)


def headroom_log(points):
    """Headroom prints, each device's value offset from the point's base value."""
    blocks = []
    for code, vout, base in points:
        lines = [f"headroom_code = {code}", f"headroom_vout = {vout}"]
        lines += [f"{name} = {base + 0.01 * index:.6e}" for index, name in enumerate(HEADROOM)]
        blocks.append("\n".join(lines))
    return "\n".join(blocks)


def diode_log(p0=3.6, n0=9.8, p63=9.9, n63=3.5):
    return f"diode_p_ua_c0 = {p0}\ndiode_n_ua_c0 = {n0}\ndiode_p_ua_c63 = {p63}\ndiode_n_ua_c63 = {n63}\n"


def test_least_gain_found_in_either_order():
    print("least gain over codes and outputs, both orders")
    forward = least_gain(gain_log([(0, 0.5, 70.0), (32, 1.8, 82.0), (63, 1.2, 75.0)]))
    backward = least_gain(gain_log([(63, 1.2, 75.0), (32, 1.8, 82.0), (0, 0.5, 70.0)]))
    for figures in (forward, backward):
        assert figures == {"dc_gain_min_db": 70.0, "dc_gain_min_code": 0, "dc_gain_min_at_v": 0.5}
    other = least_gain(gain_log([(0, 0.5, 82.0), (63, 1.8, 70.0)]))
    assert other == {"dc_gain_min_db": 70.0, "dc_gain_min_code": 63, "dc_gain_min_at_v": 1.8}


def test_least_headroom_found_in_either_order():
    print("least headroom of each device, both orders")
    low, high = (0, 0.5, 0.10), (63, 1.8, 0.30)
    for points in ([low, high], [high, low]):
        figures = least_headroom(headroom_log(points))
        assert figures["h_sink_min_v"] == pytest.approx(0.10)
        assert figures["h_recycled_n_min_v"] == pytest.approx(0.17)


def test_least_diode_current_found_in_either_order():
    print("least recycled diode current, both orders")
    assert diode_currents(diode_log(3.6, 9.8, 9.9, 3.5))["diode_min_ua"] == pytest.approx(3.5)
    assert diode_currents(diode_log(3.5, 9.8, 9.9, 3.6))["diode_min_ua"] == pytest.approx(3.5)
    assert diode_currents(diode_log(9.8, 3.5, 3.6, 9.9))["diode_min_ua"] == pytest.approx(3.5)


def test_whole_log():
    print("every figure from one log")
    text = gain_log([(0, 0.5, 70.0), (63, 1.8, 80.0)]) + "\n" + headroom_log([(0, 0.5, 0.1)]) + "\n" + diode_log()
    figures = gain_figures(text)
    assert figures["dc_gain_min_db"] == 70.0
    assert figures["h_tail_min_v"] == pytest.approx(0.13)
    assert figures["diode_min_ua"] == pytest.approx(3.5)


def test_missing_gain_fails():
    with pytest.raises(MeasureError):
        least_gain("point_code = 0\npoint_vout = 0.5\npoint_code = 0\npoint_vout = 1.8\npoint_gain_db = 80\n")


def test_missing_code_fails():
    with pytest.raises(MeasureError):
        least_gain("point_vout = 0.5\npoint_gain_db = 80\n")


def test_garbled_gain_fails():
    with pytest.raises(MeasureError):
        least_gain("point_code = 0\npoint_vout = 0.5\npoint_gain_db = \n")


def test_missing_headroom_fails():
    text = "\n".join(line for line in headroom_log([(0, 0.5, 0.1)]).splitlines() if not line.startswith("h_tail"))
    with pytest.raises(MeasureError):
        least_headroom(text)


def test_garbled_headroom_fails():
    with pytest.raises(MeasureError):
        least_headroom(headroom_log([(0, 0.5, 0.1)]).replace("h_sink = 1", "h_sink = nan"))


def test_missing_diode_fails():
    with pytest.raises(MeasureError):
        diode_currents(diode_log().replace("diode_n_ua_c63", "diode_n_ua_c31"))


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        gain_figures("")


def test_post_command_fails_without_a_log(run_module):
    print("running the post command in an empty folder")
    result = run_module("gain")
    assert result.returncode != 0
    assert "measurement failed" in result.stderr
