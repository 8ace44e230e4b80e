"""Tracking, switch overlap and mux kick of the function sequence."""

import pytest

from pumob_meas.function import function_figures, overlap_time, pad_wait
from pumob_meas.logs import MeasureError

VDD = 3.3
LOGIC = 1.2
SOURCES = [0.5, 0.9, 1.4, 1.8]
HELD = 1.5
GATES = ["xmux.g0", "xmux.g1", "xmux.g2", "xmux.g3", "xsw.g_fb", "xsw.g_cm_p", "xsw.g_cm_n"]


def function_table(errors, kick=0.3, stray=0.8, currents=(0.1e-6, 0.2e-6), excursion=0.0, undershoot=0.0):
    """Disabled to 10 us, trim mode to 20 us, then channels 0 to 3 closed for 10 us each.

    The pad errors are in V, the relay currents in A (disabled, trim mode), and the excursion is how far
    the pad swings past its held 1.5 V just after trim mode ends. sw_fb also closes at 5 us for an
    enable's pad wait to 6 us, and the trim exit's wait runs from 20 us to 21 us, in which out falls
    from 2.6 V past channel 0 by the undershoot.
    """
    columns = {"time": [], "v(vdd)": [], "v(vdd_logic)": [], "v(pad)": [], "v(in2)": [],
               "v(force_src)": [], "v(force_mid)": []}
    columns.update({f"v(src{channel})": [] for channel in range(4)})
    columns.update({f"v(ph{bit})": [] for bit in range(4)})
    columns.update({f"v(xdut.{gate})": [] for gate in GATES})
    columns.update({name: [] for name in ("v(xdut.xsw.g_pad)", "v(xdut.out)", "v(xdut.inp)")})
    for step in range(0, 121):
        time_us = step * 0.5
        channel = int((time_us - 20) // 10) if 20 <= time_us < 60 else None
        if channel is not None:
            phase = 6 + channel
        elif time_us < 20:
            phase = 0 if time_us < 10 else 2
        else:
            phase = 15
        tap = SOURCES[2]
        # a kick just after channel 2 closes, and a larger disturbance while it is open
        if time_us == 40.5:
            tap += kick
        if time_us == 15.0:
            tap -= stray
        if channel is None:
            pad = HELD
        elif channel == 0 and time_us == 20.0:
            pad = HELD
        elif channel == 0 and time_us == 20.5:
            pad = HELD + excursion
        else:
            pad = SOURCES[channel] + errors[channel]
        current = {0: currents[0], 2: currents[1]}.get(phase, 0.0)
        columns["time"].append(time_us * 1e-6)
        columns["v(vdd)"].append(VDD)
        columns["v(vdd_logic)"].append(LOGIC)
        columns["v(pad)"].append(pad)
        columns["v(in2)"].append(tap)
        columns["v(force_src)"].append(HELD)
        columns["v(force_mid)"].append(HELD - current * 10e3)
        for index, level in enumerate(SOURCES):
            columns[f"v(src{index})"].append(level)
        for bit in range(4):
            columns[f"v(ph{bit})"].append(LOGIC * (phase >> bit & 1))
        for index, gate in enumerate(GATES[:4]):
            columns[f"v(xdut.{gate})"].append(VDD if channel == index else 0.0)
        enable_wait = 5.0 <= time_us < 8.0
        columns["v(xdut.xsw.g_fb)"].append(VDD if channel is not None or enable_wait else 0.0)
        columns["v(xdut.xsw.g_pad)"].append(VDD if 6.0 <= time_us < 8.0 or time_us >= 21.0 else 0.0)
        follower = SOURCES[channel] if channel is not None else 1.2
        out = follower
        if time_us == 20.0:
            out = 2.6
        elif time_us == 20.5:
            out = follower - undershoot
        elif time_us == 5.0:
            out = follower + 0.3
        columns["v(xdut.inp)"].append(follower)
        columns["v(xdut.out)"].append(out)
        columns["v(xdut.xsw.g_cm_p)"].append(0.0 if channel is not None or phase == 0 else VDD)
        columns["v(xdut.xsw.g_cm_n)"].append(0.0 if channel is not None or phase == 0 else VDD)
    return columns


def table_text(columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    return "\n".join([" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]) + "\n"


def test_tracking_worst_first_channel():
    figures = function_figures(function_table([4e-3, -1e-3, 0.5e-3, 2e-3]))
    assert figures["track_error_ch0_mv"] == pytest.approx(4.0)
    assert figures["track_error_ch1_mv"] == pytest.approx(1.0)
    assert figures["track_error_mv"] == pytest.approx(4.0)


def test_tracking_worst_last_channel():
    figures = function_figures(function_table([0.5e-3, -1e-3, 2e-3, -4e-3]))
    assert figures["track_error_ch3_mv"] == pytest.approx(4.0)
    assert figures["track_error_mv"] == pytest.approx(4.0)


def test_clean_sequence_has_no_overlap():
    figures = function_figures(function_table([0.0] * 4))
    assert figures["overlap_max_ns"] == 0.0
    assert len([name for name in figures if name.startswith("overlap_")]) == 13


def test_overlap_of_crossing_ramps():
    times = [0.0, 10e-9, 20e-9, 30e-9]
    supply = [VDD] * 4
    rising = [0.0, VDD, VDD, VDD]
    falling = [VDD, VDD, 0.0, 0.0]
    # rising is above half supply from 5 ns, falling until 15 ns
    assert overlap_time(times, rising, falling, supply) == pytest.approx(10e-9)
    assert overlap_time(times, falling, rising, supply) == pytest.approx(10e-9)


def overlapping(samples):
    """A clean table with both gates of each pair high for its number of samples from time zero."""
    columns = function_table([0.0] * 4)
    for (first, second), count in samples.items():
        for index in range(count):
            columns[f"v(xdut.{first})"][index] = VDD
            columns[f"v(xdut.{second})"][index] = VDD
    return function_figures(columns)


def test_overlap_max_picks_worst_pair_in_either_order():
    mux, loop = ("xmux.g1", "xmux.g3"), ("xsw.g_fb", "xsw.g_cm_n")
    mux_worse = overlapping({mux: 10, loop: 3})
    loop_worse = overlapping({mux: 3, loop: 10})
    assert mux_worse["overlap_g1_g3_ns"] > mux_worse["overlap_fb_cm_n_ns"] > 0
    assert mux_worse["overlap_max_ns"] == mux_worse["overlap_g1_g3_ns"]
    assert loop_worse["overlap_fb_cm_n_ns"] > loop_worse["overlap_g1_g3_ns"] > 0
    assert loop_worse["overlap_max_ns"] == loop_worse["overlap_fb_cm_n_ns"]


def test_kick_only_while_channel_closed():
    assert function_figures(function_table([0.0] * 4, kick=0.3, stray=0.8))["kick_mv"] == pytest.approx(300.0)
    assert function_figures(function_table([0.0] * 4, kick=-0.2, stray=0.1))["kick_mv"] == pytest.approx(200.0)


def test_pad_release_worst_phase_in_either_order():
    trim_worse = function_figures(function_table([0.0] * 4, currents=(0.1e-6, 50e-6)))
    off_worse = function_figures(function_table([0.0] * 4, currents=(50e-6, -0.1e-6)))
    assert trim_worse["pad_current_off_ua"] == pytest.approx(0.1)
    assert trim_worse["pad_current_trim_ua"] == pytest.approx(50.0)
    assert trim_worse["pad_release_ua"] == pytest.approx(50.0)
    assert off_worse["pad_current_trim_ua"] == pytest.approx(-0.1)
    assert off_worse["pad_release_ua"] == pytest.approx(50.0)


def test_pad_release_takes_magnitude():
    figures = function_figures(function_table([0.0] * 4, currents=(1e-6, -80e-6)))
    assert figures["pad_release_ua"] == pytest.approx(80.0)


def test_pad_excursion_toward_either_rail():
    assert function_figures(function_table([0.0] * 4))["pad_excursion_mv"] == pytest.approx(0.0)
    assert function_figures(function_table([0.0] * 4, excursion=0.2))["pad_excursion_mv"] == pytest.approx(200.0)
    # below the settled 0.5 V of channel 0: 1.5 V - 1.1 V is 0.1 V under it
    assert function_figures(function_table([0.0] * 4, excursion=-1.1))["pad_excursion_mv"] == pytest.approx(100.0)


def test_missing_relay_column_fails():
    columns = function_table([0.0] * 4)
    del columns["v(force_mid)"]
    with pytest.raises(MeasureError):
        function_figures(columns)


def test_missing_channel_fails():
    columns = function_table([0.0] * 4)
    columns["v(ph0)"] = [0.0] * len(columns["time"])
    with pytest.raises(MeasureError):
        function_figures(columns)


def test_missing_gate_fails():
    columns = function_table([0.0] * 4)
    del columns["v(xdut.xsw.g_cm_n)"]
    with pytest.raises(MeasureError):
        function_figures(columns)


def wait_table(waits):
    """Columns of pad waits, each (out samples, sw_fb opening instead of sw_pad closing at its end)."""
    columns = {name: [] for name in ("time", "v(vdd)", "v(xdut.xsw.g_fb)", "v(xdut.xsw.g_pad)", "v(xdut.out)", "v(xdut.inp)")}
    time = 0.0
    for samples, aborted in waits:
        states = [(0.0, 0.0, 1.2)] + [(VDD, 0.0, value) for value in samples]
        states.append((0.0, 0.0, 1.2) if aborted else (VDD, VDD, 0.5))
        states.append((0.0, 0.0, 1.2))
        for fb, pad, out in states:
            columns["time"].append(time)
            columns["v(vdd)"].append(VDD)
            columns["v(xdut.xsw.g_fb)"].append(fb)
            columns["v(xdut.xsw.g_pad)"].append(pad)
            columns["v(xdut.out)"].append(out)
            columns["v(xdut.inp)"].append(0.5)
            time += 50e-9
    return columns


def wait_figures(waits):
    columns = wait_table(waits)
    return pad_wait(columns["time"], columns, columns["v(vdd)"])


def test_wait_excursion_counts_after_out_reaches_the_input():
    print("out slews from 2.6 V to 0.5 V and undershoots by 45 mV")
    figures = wait_figures([([2.6, 1.5, 0.455, 0.49, 0.5], False), ([0.0, 0.3, 0.5, 0.5], False)])
    assert figures["pad_wait0_excursion_mv"] == pytest.approx(45.0)
    assert figures["pad_wait1_excursion_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["wait_excursion_mv"] == pytest.approx(45.0)
    assert figures["pad_wait0_ns"] == pytest.approx(250.0)
    assert figures["pad_wait_min_ns"] == pytest.approx(200.0)


def test_wait_ringing_reads_its_peak():
    print("out rings 200 mV about the input before sw_pad closes")
    figures = wait_figures([([0.0, 0.7, 0.3, 0.65, 0.4, 0.55], False), ([0.5, 0.5], False)])
    assert figures["wait_excursion_mv"] == pytest.approx(200.0)
    assert figures["pad_wait0_left_mv"] == pytest.approx(50.0)


def test_wait_excursion_against_the_settled_input():
    print("the input falls through out early in the wait, and out then settles with 10 mV of undershoot")
    columns = wait_table([([0.53, 0.7, 0.52, 0.49, 0.5], False), ([1.0, 0.5], False)])
    moving = [1.2, 1.4, 0.9, 0.5, 0.5, 0.5, 0.5]
    columns["v(xdut.inp)"][:len(moving)] = moving
    figures = pad_wait(columns["time"], columns, columns["v(vdd)"])
    assert figures["pad_wait0_excursion_mv"] == pytest.approx(10.0)


def test_worst_wait_in_either_order():
    print("excursions of 10 and 30 mV in both orders")
    small = ([1.0, 0.49, 0.5], False)
    large = ([1.0, 0.47, 0.5], False)
    for waits in ([small, large], [large, small]):
        assert wait_figures(waits)["wait_excursion_mv"] == pytest.approx(30.0)


def test_wait_ended_by_sw_fb_is_not_a_pad_wait():
    print("sw_fb opens again before sw_pad closes")
    figures = wait_figures([([1.0, 0.2, 0.5], True), ([1.0, 0.49, 0.5], False), ([1.0, 0.48, 0.5], False)])
    assert figures["wait_excursion_mv"] == pytest.approx(20.0)
    assert "pad_wait2_ns" not in figures


def test_fewer_than_two_pad_waits_fail():
    with pytest.raises(MeasureError):
        wait_figures([([1.0, 0.5], False), ([1.0, 0.5], True)])


def test_missing_pad_gate_fails():
    columns = wait_table([([1.0, 0.5], False), ([1.0, 0.5], False)])
    del columns["v(xdut.xsw.g_pad)"]
    with pytest.raises(MeasureError):
        pad_wait(columns["time"], columns, columns["v(vdd)"])


def test_missing_table_exits_non_zero(tmp_path, run_module):
    (tmp_path / "run.log").write_text("tester: function sequence\n")
    result = run_module("function")
    assert result.returncode != 0


def test_garbled_table_exits_non_zero(tmp_path, run_module):
    (tmp_path / "run.log").write_text("tester: function sequence\n")
    (tmp_path / "function.txt").write_text(table_text(function_table([0.0] * 4)).replace("e+00", "nan", 3))
    result = run_module("function")
    assert result.returncode != 0


def test_table_file_exits_zero(tmp_path, run_module):
    (tmp_path / "run.log").write_text("tester: function sequence\n")
    (tmp_path / "function.txt").write_text(table_text(function_table([1e-3, 0.0, 0.0, 0.0])))
    result = run_module("function")
    assert result.returncode == 0
    assert "track_error_mv = 1" in result.stdout
