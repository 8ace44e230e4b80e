"""Settling after power-up."""

import itertools
import math

import pytest

from pumob_meas import startup
from pumob_meas.logs import MeasureError

STEP = 10e-9
COLUMNS = ("time", "v(vdd)", "v(vdd_logic)", "idd", "v(pad)", "v(in0)")


def ramp(t, start, level, length=10e-6):
    return level * min(1.0, max(0.0, (t - start) / length))


def power_up(tau_current, tau_pad, vdd_at=1e-6, logic_at=11e-6, final_current=150e-6, logic_ramp=10e-6,
             start=20.5e-6, end=80e-6, bump=None):
    """Supplies ramping from zero, then current and pad settling exponentially from start.

    bump = (from, to, amps) adds a current pulse, for the absent-logic window."""
    columns = {name: [] for name in COLUMNS}
    for index in range(int(round(end / STEP)) + 1):
        t = index * STEP
        late = max(0.0, t - start)
        current = final_current * (1 - math.exp(-late / tau_current)) if t > start else 0.0
        if bump and bump[0] <= t < bump[1]:
            current += bump[2]
        columns["time"].append(t)
        columns["v(vdd)"].append(ramp(t, vdd_at, 3.3))
        columns["v(vdd_logic)"].append(ramp(t, logic_at, 1.2, logic_ramp))
        columns["idd"].append(current)
        columns["v(pad)"].append(1.2 + 0.3 * math.exp(-late / tau_pad))
        columns["v(in0)"].append(1.2)
    return columns


def slow_logic(start=70e-6, bump=None):
    """vdd_logic over 100 us from 11 us, reaching 90 % at 101 us."""
    return power_up(1e-6, 0.5e-6, logic_ramp=100e-6, start=start, end=131e-6, bump=bump)


def vdd_first(start=30.5e-6, bump=None):
    """vdd up at 11 us, vdd_logic from 18 us, as the bench's first run."""
    return power_up(1e-6, 0.5e-6, logic_at=18e-6, start=start, bump=bump)


def test_current_sets_the_time():
    settle, current = startup.order_settling(power_up(1e-6, 0.5e-6))
    # The last supply reaches 90 % at 20 us, and the current enters 1 % at 20.5 us + ln(100) us.
    assert settle == pytest.approx(0.5e-6 + 1e-6 * math.log(100), rel=0.01)
    assert current == pytest.approx(150e-6)


def test_pad_sets_the_time():
    settle, _ = startup.order_settling(power_up(0.5e-6, 2e-6, vdd_at=11e-6, logic_at=1e-6))
    assert settle == pytest.approx(0.5e-6 + 2e-6 * math.log(300), rel=0.01)


def test_slow_logic_settled_early_counts_zero():
    settle, _ = startup.order_settling(slow_logic(start=70e-6))
    assert settle == 0.0


def test_slow_logic_late_start_counts_from_ninety_percent():
    # vdd_logic reaches 90 % at 101 us; the macro starts at 105 us.
    settle, _ = startup.order_settling(slow_logic(start=105e-6))
    assert settle == pytest.approx(4e-6 + 1e-6 * math.log(100), rel=0.01)


def test_slow_logic_that_never_starts_fails():
    with pytest.raises(MeasureError):
        startup.order_settling(slow_logic(start=140e-6))


def test_worst_order_in_every_position():
    # Two runs settling 3 and 9 us late after the 90 % point, each in both positions.
    runs = [slow_logic(start=(101 + late) * 1e-6) for late in (3, 9)]
    for order in itertools.permutations(runs):
        figures = startup.startup(dict(zip(startup.ORDERS, order)))
        assert figures["settle_us"] == pytest.approx(9 + math.log(100), rel=0.01)
        assert min(figures[f"settle_{name}_us"] for name in startup.ORDERS) == pytest.approx(
            3 + math.log(100), rel=0.01)


def test_vdd_first_run_settles_from_the_logic_ramp():
    # vdd_logic reaches 90 % at 27 us; the macro starts at 30.5 us.
    settle, _ = startup.order_settling(vdd_first())
    assert settle == pytest.approx(3.5e-6 + 1e-6 * math.log(100), rel=0.01)


def test_absent_current_seen_below_the_level():
    # vdd is at 90 % at 10 us and vdd_logic passes 0.3 V at 20.5 us; a 2 uA pulse at 16 us lies inside.
    columns = vdd_first(bump=(16e-6, 17e-6, 2e-6))
    assert startup.absent_current(columns) == pytest.approx(2e-6)


def test_absent_current_ignores_the_logic_ramp_above_the_level():
    # A pulse at 22 us comes after vdd_logic has passed 0.3 V.
    columns = vdd_first(bump=(22e-6, 23e-6, 5e-6))
    assert startup.absent_current(columns) == pytest.approx(0.0, abs=1e-12)


def test_absent_current_read_from_the_vdd_first_run():
    figures = startup.startup({"vdd_first": vdd_first(bump=(16e-6, 17e-6, 2e-6)),
                               "logic_first": power_up(1e-6, 0.5e-6, vdd_at=11e-6, logic_at=1e-6)})
    assert figures["idd_logic_absent_ua"] == pytest.approx(2.0)


def test_absent_current_needs_the_window():
    with pytest.raises(MeasureError):
        startup.absent_current(power_up(1e-6, 0.5e-6, vdd_at=11e-6, logic_at=1e-6))


def test_missing_vdd_first_run_fails():
    with pytest.raises(MeasureError):
        startup.startup({"logic_first": power_up(1e-6, 0.5e-6, vdd_at=11e-6, logic_at=1e-6)})


def test_dead_bias_fails():
    with pytest.raises(MeasureError):
        startup.order_settling(power_up(1e-6, 0.5e-6, final_current=0.1e-6))


def test_pad_away_from_input_fails():
    columns = power_up(1e-6, 0.5e-6)
    columns["v(in0)"] = [0.9] * len(columns["time"])
    with pytest.raises(MeasureError):
        startup.order_settling(columns)


def test_supply_that_never_rises_fails():
    columns = power_up(1e-6, 0.5e-6)
    columns["v(vdd)"] = [0.0] * len(columns["time"])
    with pytest.raises(MeasureError):
        startup.order_settling(columns)


def test_missing_column_fails():
    columns = slow_logic()
    del columns["idd"]
    with pytest.raises(MeasureError):
        startup.absent_current(columns)


def test_garbled_table_fails(tmp_path, monkeypatch):
    header = " ".join(COLUMNS) + "\n"
    for name in startup.ORDERS.values():
        (tmp_path / name).write_text(header + "0 0 0 0 0 1.2\n1e-8 0 0 0 x 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        startup.measure("")


def test_missing_table_exits_non_zero(tmp_path, run_module):
    (tmp_path / "run.log").write_text("")
    result = run_module("startup")
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
