"""Unity-gain frequency and phase margin of the follower loop."""

import cmath
import math

import pytest

from pumob_meas.logs import MeasureError
from pumob_meas.loop import crossings, first_pole, middlebrook, phase_margin, second_pole, worst_loop

GM = "gm_10k_ms           =  9.755650e-01\ngm_6meg_ms          =  7.583640e-01\n"


FREQUENCIES = [1e3 * 10 ** (k / 40) for k in range(241)]


def log(points, gm=GM):
    """The deck's point lines for (load, code, input level, loop) points."""
    return gm + "".join(f"point_load = {load}\npoint_code = {code}\npoint_vin = {vin}\n" for load, code, vin, _ in points)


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


def reader(points):
    """The voltage and current runs' tables of each point."""
    tables = {}
    for load, code, vin, loop in points:
        voltage, current = injection_tables(loop)
        tables[f"loop_l{load}_c{code}_{vin:g}_v.txt"] = voltage
        tables[f"loop_l{load}_c{code}_{vin:g}_i.txt"] = current

    def read(name):
        if name not in tables:
            raise MeasureError(f"no table {name}")
        return tables[name]
    return read


def run(points, **options):
    return worst_loop(log(points, **options), reader(points))


def margin_of(loop):
    """Phase margin of a loop found by bisection on its magnitude, independent of the tables."""
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = (low * high) ** 0.5
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


def board(f):
    """A loop with the board: 20 pF more on out, so a lower crossover."""
    return two_pole(f, gain=3e3, p2=30e6)


def open_loop(f):
    return two_pole(f, p2=15e6)


STABLE = [(0, 0, 0.5, board), (1, 0, 0.5, two_pole), (2, 0, 0.5, open_loop)]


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
    print("least unity-gain frequency and margin with the board at different points, both orders")

    def slow(f):
        return two_pole(f, gain=2.5e3, p2=60e6)

    def weak(f):
        return two_pole(f, gain=3e3, p2=6e6)

    loads = STABLE[1:]
    first = run([(0, 63, 1.8, slow), (0, 0, 0.5, weak), *loads])
    second = run([(0, 0, 0.5, weak), (0, 63, 1.8, slow), *loads])
    for figures in (first, second):
        assert figures["ugf_mhz"] == pytest.approx(2.5, rel=0.01)
        assert figures["ugf_worst_code"] == 63
        assert figures["ugf_worst_vin"] == 1.8
        assert figures["pm_deg"] == pytest.approx(margin_of(weak), abs=0.05)
        assert figures["pm_worst_code"] == 0
        assert figures["pm_worst_vin"] == 0.5
        # 3 dB under the gain at 1 kHz, which is already 3 dB under the 1 kHz pole's plateau
        assert figures["pole1_khz_c0_0v5"] == pytest.approx(math.sqrt(3.0), rel=0.01)


def test_incomplete_points_fail():
    text = log(STABLE).replace("point_vin = 0.5\n", "", 1)
    with pytest.raises(MeasureError):
        worst_loop(text, reader(STABLE))


def test_garbled_point_fails():
    text = log(STABLE).replace("point_code = 0", "point_code = 0x", 1)
    with pytest.raises(MeasureError):
        worst_loop(text, reader(STABLE))


def test_missing_transconductance_fails():
    with pytest.raises(MeasureError):
        run(STABLE, gm=GM.splitlines()[0] + "\n")


def test_garbled_transconductance_fails():
    with pytest.raises(MeasureError):
        run(STABLE, gm=GM.replace("7.583640e-01", "failed"))


def test_loop_without_a_dominant_pole_fails():
    flat = {"frequency": FREQUENCIES, "mag": [40.0] * len(FREQUENCIES), "phase": [-90.0] * len(FREQUENCIES)}
    with pytest.raises(MeasureError):
        first_pole(flat)


def test_missing_board_fails():
    with pytest.raises(MeasureError):
        run(STABLE[1:])


def test_unloaded_margin_of_a_two_pole_loop():
    print("two-pole loops without the board, second pole at 30 and 15 MHz")
    figures = run(STABLE)
    assert figures["pm_bare_pad_deg"] == pytest.approx(margin_of(two_pole), abs=0.05)
    assert figures["pm_sw_pad_open_deg"] == pytest.approx(margin_of(open_loop), abs=0.05)
    assert figures["pm_open_deg"] == pytest.approx(margin_of(open_loop), abs=0.05)
    assert figures["pm_open_load"] == 2
    assert figures["pm_sw_pad_open_deg_c0_0v5"] == figures["pm_sw_pad_open_deg"]
    assert figures["pm_bare_pad_deg_c0_0v5"] == figures["pm_bare_pad_deg"]
    assert figures["ugf_bare_pad_mhz"] == pytest.approx(10.0 * 30 / (30 ** 2 + 10 ** 2) ** 0.5 * 1.0, rel=0.1)


def test_unloaded_worst_load_in_either_order():
    print("the weaker loop on either load")
    for weak in (1, 2):
        loops = {1: two_pole, 2: two_pole}
        loops[weak] = lambda f: two_pole(f, p2=12e6)
        figures = run([STABLE[0], (1, 0, 0.5, loops[1]), (2, 0, 0.5, loops[2])])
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
    figures = run([STABLE[0], STABLE[1], (2, 0, 0.5, peaking)])
    assert figures["pm_open_deg"] == pytest.approx(min(margin for f, margin in found))
    assert figures["pm_open_deg"] < 30


def test_unloaded_gain_above_unity_at_the_end_fails():
    with pytest.raises(MeasureError):
        run([*STABLE[:2], (2, 0, 0.5, lambda f: 2.0)])


def test_missing_unloaded_table_fails():
    text = log([*STABLE, (2, 32, 0.5, open_loop)])
    with pytest.raises(MeasureError):
        worst_loop(text, reader(STABLE))


def test_missing_unloaded_load_fails():
    with pytest.raises(MeasureError):
        run(STABLE[:2])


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
