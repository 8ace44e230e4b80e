"""Unity-gain frequency and phase margin of the follower loop."""

import cmath
import math

import pytest

from pumob_meas.logs import MeasureError
from pumob_meas.loop import crossings, middlebrook, phase_margin, second_pole, worst_loop

GM = "gm_10k_ms           =  9.755650e-01\ngm_6meg_ms          =  7.583640e-01\n"


FREQUENCIES = [1e3 * 10 ** (k / 40) for k in range(241)]


def log(points, gm=GM, unloaded=((1, 0, 0.5), (2, 0, 0.5))):
    board = "\n".join(
        f"point_load = 0\npoint_code = {code}\npoint_vin = {vin}\npoint_ugf_hz = {ugf}\n"
        f"point_phase_deg = {phase}\npoint_pole1_hz = 1000\n"
        for code, vin, ugf, phase in points)
    others = "".join(f"point_load = {load}\npoint_code = {code}\npoint_vin = {vin}\n" for load, code, vin in unloaded)
    return gm + board + others


def two_pole(f, gain=1e4, p1=1e3, p2=30e6):
    s = 1j * f
    return gain / ((1 + s / p1) * (1 + s / p2))


def injection_tables(loop, ratio=lambda f: 0.3 + 2e-9j * f):
    """Voltage and current runs of a loop T with a driving to input impedance ratio u, so that
    Tv = A + u and Ti = (1 + A) / u with A = T (1 + u)."""
    voltage = {"frequency": FREQUENCIES, "tv_re": [], "tv_im": []}
    current = {"frequency": FREQUENCIES, "ri_re": [], "ri_im": []}
    for f in FREQUENCIES:
        u = ratio(f)
        a = loop(f) * (1 + u)
        tv, ti = a + u, (1 + a) / u
        voltage["tv_re"].append(tv.real)
        voltage["tv_im"].append(tv.imag)
        current["ri_re"].append(ti.real)
        current["ri_im"].append(ti.imag)
    return voltage, current


def reader(loops):
    """Tables of the unloaded points, keyed by load."""
    tables = {}
    for load, loop in loops.items():
        voltage, current = injection_tables(loop)
        tables[f"loop_l{load}_c0_0.5_v.txt"] = voltage
        tables[f"loop_l{load}_c0_0.5_i.txt"] = current

    def read(name):
        if name not in tables:
            raise MeasureError(f"no table {name}")
        return tables[name]
    return read


def margin_of(loop):
    """Phase margin of a loop found by bisection on its magnitude, independent of the tables."""
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = (low * high) ** 0.5
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


STABLE = {1: two_pole, 2: lambda f: two_pole(f, p2=15e6)}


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
    first = worst_loop(log([(0, 0.5, 6e6, -120.0), (63, 1.8, 5e6, -100.0)]), reader(STABLE))
    second = worst_loop(log([(63, 1.8, 5e6, -100.0), (0, 0.5, 6e6, -120.0)]), reader(STABLE))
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
        worst_loop(text, reader(STABLE))


def test_garbled_number_fails():
    with pytest.raises(MeasureError):
        worst_loop(log([(0, 0.5, "nan", -120.0)]), reader(STABLE))


def test_missing_transconductance_fails():
    with pytest.raises(MeasureError):
        worst_loop(log([(0, 0.5, 6e6, -120.0)], gm=GM.splitlines()[0] + "\n"), reader(STABLE))


def test_garbled_transconductance_fails():
    with pytest.raises(MeasureError):
        worst_loop(log([(0, 0.5, 6e6, -120.0)], gm=GM.replace("7.583640e-01", "failed")), reader(STABLE))


def test_unloaded_margin_of_a_two_pole_loop():
    print("two-pole loops without the board, second pole at 30 and 15 MHz")
    figures = worst_loop(log([(0, 0.5, 6e6, -120.0)]), reader(STABLE))
    assert figures["pm_bare_pad_deg"] == pytest.approx(margin_of(STABLE[1]), abs=0.05)
    assert figures["pm_sw_pad_open_deg"] == pytest.approx(margin_of(STABLE[2]), abs=0.05)
    assert figures["pm_open_deg"] == pytest.approx(margin_of(STABLE[2]), abs=0.05)
    assert figures["pm_open_load"] == 2
    assert figures["pm_sw_pad_open_deg_c0_0v5"] == figures["pm_sw_pad_open_deg"]
    assert figures["pm_bare_pad_deg_c0_0v5"] == figures["pm_bare_pad_deg"]
    assert figures["ugf_bare_pad_mhz"] == pytest.approx(10.0 * 30 / (30 ** 2 + 10 ** 2) ** 0.5 * 1.0, rel=0.1)


def test_unloaded_worst_load_in_either_order():
    print("the weaker loop on either load")
    for weak in (1, 2):
        loops = {1: two_pole, 2: two_pole}
        loops[weak] = lambda f: two_pole(f, p2=12e6)
        figures = worst_loop(log([(0, 0.5, 6e6, -120.0)]), reader(loops))
        assert figures["pm_open_load"] == weak
        assert figures["pm_open_deg"] == pytest.approx(margin_of(loops[weak]), abs=0.05)


def test_double_injection_removes_the_probe_error():
    print("the voltage run alone reads the probe's impedance ratio, the combination does not")
    voltage, current = injection_tables(two_pole, ratio=lambda f: 0.5 + 5e-9j * f)
    loop = middlebrook(voltage, current)
    for f, mag in zip(loop["frequency"][::40], loop["mag"][::40]):
        assert mag == pytest.approx(20 * math.log10(abs(two_pole(f))), abs=1e-6)
    tv_last = complex(voltage["tv_re"][-1], voltage["tv_im"][-1])
    assert abs(tv_last) > 1 > abs(two_pole(FREQUENCIES[-1]))


def test_second_crossing_after_peaking_sets_the_margin():
    print("a loop that falls through unity, peaks back above it and falls again")

    def peaking(f):
        s = 1j * f
        resonance = 1 / (1 + s / (25 * 80e6) + (s / 80e6) ** 2)
        return 1e4 / (1 + s / 1e3) * resonance

    voltage, current = injection_tables(peaking)
    found = crossings(middlebrook(voltage, current))
    assert len(found) >= 2
    figures = worst_loop(log([(0, 0.5, 6e6, -120.0)]), reader({1: two_pole, 2: peaking}))
    assert figures["pm_open_deg"] == pytest.approx(min(margin for f, margin in found))
    assert figures["pm_open_deg"] < 30


def test_unloaded_gain_above_unity_at_the_end_fails():
    with pytest.raises(MeasureError):
        worst_loop(log([(0, 0.5, 6e6, -120.0)]), reader({1: two_pole, 2: lambda f: 2.0}))


def test_missing_unloaded_table_fails():
    with pytest.raises(MeasureError):
        worst_loop(log([(0, 0.5, 6e6, -120.0)], unloaded=((1, 0, 0.5), (2, 32, 0.5))), reader(STABLE))


def test_missing_unloaded_load_fails():
    with pytest.raises(MeasureError):
        worst_loop(log([(0, 0.5, 6e6, -120.0)], unloaded=((1, 0, 0.5),)), reader(STABLE))


def test_garbled_injection_table_fails():
    voltage, current = injection_tables(two_pole)
    del current["ri_im"]
    with pytest.raises(MeasureError):
        middlebrook(voltage, current)


def test_post_command_fails_without_a_log(run_module):
    print("running the post command in an empty folder")
    result = run_module("loop")
    assert result.returncode != 0
    assert "measurement failed" in result.stderr
