"""Release and flips on a slow logic supply."""

import itertools

import pytest

from pumob_meas import ramp
from pumob_meas.logs import MeasureError

VDD = 3.3
STEP = 10e-9
SLOPE = 0.1e6
TOP = 1.2
START = 1e-6
HOLD = 3e-6
EDGE = 40e-9
RISE_TRIP = 0.7
FALL_TRIP = 0.6
ON_CURRENT = 0.3e-6
OFF_CURRENT = 0.002e-6


def time_up(level):
    return START + level / SLOPE


def time_down(level):
    return START + TOP / SLOPE + HOLD + (TOP - level) / SLOPE


END = time_down(0) + HOLD


def logic_level(t):
    if t < START:
        return 0.0
    if t < time_up(TOP):
        return SLOPE * (t - START)
    if t < time_down(TOP):
        return TOP
    return max(0.0, TOP - SLOPE * (t - time_down(TOP)))


def edge(t, at, width=EDGE):
    """0 to 1, linear over width, half-way at at."""
    return min(1.0, max(0.0, (t - at) / width + 0.5))


def run(flips=None, slow=None, pulses=(), lost=None, release=RISE_TRIP):
    """A synthetic ramp: logic_ok trips at 0.7 V up and 0.6 V down, each high shifter flips at its level.

    flips maps a high-input shifter to the vdd_logic of its flip (default 5 mV after the release),
    slow maps an output column to the width of its rising edge, pulses are (start, end, amps) added to
    idd, and lost maps a shifter to its out level after vdd_logic has gone."""
    flips = flips or {}
    slow = slow or {}
    lost = lost or {}
    rise, fall = time_up(release), time_down(FALL_TRIP)
    names = ["time", "v(vdd)", "v(vdd_logic)", "v(logic_ok)", "idd"]
    names += [ramp.output_column(name, complement) for name in ramp.SHIFTERS for complement in (False, True)]
    columns = {name: [] for name in names}
    for index in range(int(round(END / STEP)) + 1):
        t = index * STEP
        logic = logic_level(t)
        columns["time"].append(t)
        columns["v(vdd)"].append(VDD)
        columns["v(vdd_logic)"].append(logic)
        columns["v(logic_ok)"].append(VDD * (edge(t, rise) - edge(t, fall)))
        current = ON_CURRENT * logic / TOP + OFF_CURRENT
        current += sum(amps for start, end, amps in pulses if start <= t < end)
        columns["idd"].append(current)
        for name in ramp.SHIFTERS:
            out = 0.0
            if name in ramp.HIGH:
                flip = time_up(flips.get(name, release + 5e-3))
                width = slow.get(ramp.output_column(name), EDGE)
                out = VDD * (edge(t, flip, width) - edge(t, fall))
            if t > time_down(0):
                out += lost.get(name, 0.0)
            columns[ramp.output_column(name)].append(out)
            complement = VDD - out
            if ramp.output_column(name, True) in slow:
                complement = VDD * (1 - edge(t, time_up(0.8), slow[ramp.output_column(name, True)]))
            columns[ramp.output_column(name, True)].append(complement)
    return columns


def write_table(path, columns):
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][row]:.10e}" for name in names) for row in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def plain():
    return ramp.ramp(run())


def test_trips_at_their_levels(plain):
    assert plain["trip_rise_v"] == pytest.approx(RISE_TRIP, abs=1e-4)
    assert plain["trip_fall_v"] == pytest.approx(FALL_TRIP, abs=1e-4)
    assert plain["release_v"] == plain["trip_rise_v"]


def test_window_to_the_last_flip():
    # The last flip is set at 0.9 V; out passes 90 % 16 ns after the edge's middle, 1.6 mV later.
    figures = ramp.ramp(run(flips={"d3": 0.9, "en": 0.8}))
    assert figures["window_mv"] == pytest.approx(201.6, abs=0.05)
    assert figures["flip_max_v"] == pytest.approx(0.9016, abs=1e-5)


def test_last_flip_found_in_either_order():
    for first, second in itertools.permutations(("trim", "d5")):
        figures = ramp.ramp(run(flips={first: 0.75, second: 0.95}))
        assert figures["window_mv"] == pytest.approx(251.6, abs=0.05)


def test_flip_at_the_release_is_a_small_window(plain):
    # 5 mV above the release, plus the 1.6 mV of the edge
    assert plain["window_mv"] == pytest.approx(6.6, abs=0.05)


def test_stuck_time_of_the_slowest_output():
    # 10 % to 90 % of a 2 us edge takes 1.6 us, of a 0.5 us edge 0.4 us, both after the release
    for first, second in itertools.permutations(("v(en)", "v(ch2_b)")):
        figures = ramp.ramp(run(flips={"en": 0.9}, slow={first: 2e-6, second: 0.5e-6}))
        assert figures["stuck_ns"] == pytest.approx(1600, rel=1e-3)


def test_stuck_time_of_fast_edges(plain):
    # 32 ns for a 40 ns edge
    assert plain["stuck_ns"] == pytest.approx(32, rel=0.01)


def test_stuck_time_counts_only_after_the_release():
    # A complement falling over 2 us around 0.8 V lies between 10 and 90 % from 0.72 to 0.88 V,
    # so a release at 0.81 V leaves 0.7 us of it and one at 1.1 V none.
    figures = ramp.ramp(run(slow={"v(ch1_b)": 2e-6}, release=1.1))
    assert figures["stuck_ns"] == pytest.approx(32, rel=0.01)
    figures = ramp.ramp(run(slow={"v(ch1_b)": 2e-6}, release=0.81))
    assert figures["stuck_ns"] == pytest.approx(700, rel=0.01)


def test_trip_currents_on_their_own_ramps():
    rise_pulse = (time_up(RISE_TRIP), time_up(RISE_TRIP) + 1e-6, 50e-6)
    fall_pulse = (time_down(FALL_TRIP + 0.1), time_down(FALL_TRIP - 0.1), 20e-6)
    figures = ramp.ramp(run(pulses=[rise_pulse, fall_pulse]))

    # The rising pulse covers the upper half of the 40 mV band, the falling one all of it.
    rise_base = (ON_CURRENT * RISE_TRIP / TOP + OFF_CURRENT) * 1e6
    fall_base = (ON_CURRENT * FALL_TRIP / TOP + OFF_CURRENT) * 1e6
    assert figures["idd_trip_rise_avg_ua"] == pytest.approx(rise_base + 25, rel=0.03)
    assert figures["idd_trip_fall_avg_ua"] == pytest.approx(fall_base + 20, rel=0.01)
    assert figures["idd_trip_rise_peak_ua"] == pytest.approx(50.18, rel=1e-3)
    assert figures["idd_trip_fall_peak_ua"] == pytest.approx(20.16, rel=1e-3)


def test_trip_current_ignores_the_other_direction():
    # At 0.6 V on the way up and 0.7 V on the way down vdd_logic passes the other trip's level.
    pulses = [(time_up(0.59), time_up(0.61), 80e-6), (time_down(0.71), time_down(0.69), 90e-6)]
    figures = ramp.ramp(run(pulses=pulses))
    assert figures["idd_trip_peak_ua"] < 1


def test_worst_trip_current_in_either_order():
    for rise_amps, fall_amps in itertools.permutations((30e-6, 60e-6)):
        pulses = [(time_up(RISE_TRIP - 0.03), time_up(RISE_TRIP + 0.03), rise_amps),
                  (time_down(FALL_TRIP + 0.03), time_down(FALL_TRIP - 0.03), fall_amps)]
        figures = ramp.ramp(run(pulses=pulses))
        assert figures["idd_trip_peak_ua"] == pytest.approx(60.2, abs=0.05)
        assert figures["idd_trip_avg_ua"] == pytest.approx(60.2, abs=0.05)


def test_settled_currents():
    # A start-up pulse in the first half of the top hold is left out.
    figures = ramp.ramp(run(pulses=[(time_up(TOP), time_up(TOP) + 1e-6, 5e-6)]))
    assert figures["idd_on_ua"] == pytest.approx(0.302, rel=1e-3)
    assert figures["idd_off_ua"] == pytest.approx(0.002, rel=1e-3)


def test_lost_output_in_either_order():
    for first, second in itertools.permutations(("ch2", "d4")):
        figures = ramp.ramp(run(lost={first: 0.033, second: 0.066}))
        assert figures["lost_out_max_pct"] == pytest.approx(2.0, rel=1e-3)


def test_missing_column_fails():
    columns = run()
    del columns["v(d5_b)"]
    with pytest.raises(MeasureError):
        ramp.ramp(columns)


def test_detector_that_never_releases_fails():
    columns = run()
    columns["v(logic_ok)"] = [0.0] * len(columns["time"])
    with pytest.raises(MeasureError):
        ramp.ramp(columns)


def test_detector_that_chatters_fails():
    # a drop at 0.9 V on the way up, and a pulse at 0.3 V after the fall
    for glitch, level in ((time_up(0.9), 0.0), (time_down(0.3), VDD)):
        columns = run()
        columns["v(logic_ok)"] = [level if glitch <= t < glitch + 50e-9 else value
                                  for t, value in zip(columns["time"], columns["v(logic_ok)"])]
        with pytest.raises(MeasureError):
            ramp.ramp(columns)


def test_shifter_that_never_flips_fails():
    columns = run()
    columns["v(trim)"] = [0.0] * len(columns["time"])
    with pytest.raises(MeasureError):
        ramp.ramp(columns)


def test_shifter_high_before_the_release_fails():
    with pytest.raises(MeasureError):
        ramp.ramp(run(flips={"d0": 0.65}))

    # high for 100 ns at 0.5 V, then a flip at the release
    columns = run()
    glitch = time_up(0.5)
    columns["v(d0)"] = [VDD if glitch <= t < glitch + 100e-9 else value
                        for t, value in zip(columns["time"], columns["v(d0)"])]
    with pytest.raises(MeasureError):
        ramp.ramp(columns)


def test_run_cut_short_fails():
    columns = run()
    keep = int(round(time_down(0.3) / STEP))
    with pytest.raises(MeasureError):
        ramp.ramp({name: values[:keep] for name, values in columns.items()})


def test_whole_module_on_a_table(tmp_path, run_module):
    write_table(tmp_path / ramp.TABLE, run(flips={"d3": 0.9}))
    (tmp_path / "run.log").write_text("")
    result = run_module("ramp")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["window_mv"]) == pytest.approx(201.6, abs=0.05)
    assert float(printed["release_v"]) == pytest.approx(RISE_TRIP, abs=1e-4)


def test_garbled_table_fails(tmp_path, monkeypatch):
    write_table(tmp_path / ramp.TABLE, run())
    lines = (tmp_path / ramp.TABLE).read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / ramp.TABLE).write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        ramp.measure("")


def test_missing_table_exits_non_zero(tmp_path, run_module):
    (tmp_path / "run.log").write_text("")
    result = run_module("ramp")
    assert result.returncode != 0
    assert "window_mv" not in result.stdout
