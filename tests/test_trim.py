"""Offsets of the trim sequence."""

import pytest

from pumob_meas.logs import MeasureError
from pumob_meas.trim import measure, result_edge, trim_figures, window_mean

LOGIC = 1.2
VIN = 1.2
VCM = 1.19

# tester phase by time in us, and the pad's offset from the input in each phase
PHASES = [(0, 1), (20, 2), (60, 3), (80, 4), (100, 5), (120, 15)]
OFFSETS = {1: 3e-3, 2: -50e-3, 3: -0.4e-3, 4: -17e-3, 5: 21e-3}


def phase_at(time_us):
    return [phase for start, phase in PHASES if start <= time_us][-1]


def trim_table(change_us=50, result=0b010110):
    columns = {"time": [], "v(vdd_logic)": [], "v(src)": [], "v(pad)": [], "v(xdut.vcm)": []}
    columns.update({f"v(ph{bit})": [] for bit in range(4)})
    columns.update({f"v(tr{bit})": [] for bit in range(6)})
    for time_us in range(0, 126):
        phase = phase_at(time_us)
        code = result if change_us is not None and time_us >= change_us else 0b100000
        pad = VIN + OFFSETS.get(phase, 0.0)
        # settling early in the idle phase, outside the averaging window
        if time_us < 10:
            pad += 50e-3
        columns["time"].append(time_us * 1e-6)
        columns["v(vdd_logic)"].append(LOGIC)
        columns["v(src)"].append(VIN)
        columns["v(pad)"].append(pad)
        columns["v(xdut.vcm)"].append(VCM if phase == 2 else 0.0)
        for bit in range(4):
            columns[f"v(ph{bit})"].append(LOGIC * (phase >> bit & 1))
        for bit in range(6):
            columns[f"v(tr{bit})"].append(LOGIC * (code >> bit & 1))
    return columns


def table_text(columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    return "\n".join([" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]) + "\n"


def test_window_mean_of_a_ramp():
    times = [0.0, 1.0, 2.5, 7.0, 10.0]
    assert window_mean(times, times, 2.0, 6.0) == pytest.approx(4.0)


def test_offsets_and_reach():
    figures = trim_figures(trim_table())
    assert figures["offset_untrimmed_mv"] == pytest.approx(3.0)
    assert figures["offset_trimmed_mv"] == pytest.approx(0.4)
    assert figures["offset_trimmed_signed_mv"] == pytest.approx(-0.4)
    assert figures["offset_code0_mv"] == pytest.approx(-17.0)
    assert figures["offset_code63_mv"] == pytest.approx(21.0)
    assert figures["trim_reach_low_mv"] == pytest.approx(20.0)
    assert figures["trim_reach_high_mv"] == pytest.approx(18.0)
    assert figures["trim_code"] == 0b010110


def test_vcm_in_trim_mode():
    assert trim_figures(trim_table())["vcm_v"] == pytest.approx(VCM)


def test_result_edge_from_tester():
    assert result_edge("tester: trim sequence\ntester: trim_result changed on edge 6\n") == 6
    assert result_edge("tester: trim_result changed on edge 1\n") == 1
    assert result_edge("tester: trim_result unchanged after 6 edges\n") is None


def test_result_edge_missing_or_doubled_fails():
    with pytest.raises(MeasureError):
        result_edge("tester: trim sequence\n")
    with pytest.raises(MeasureError):
        result_edge("tester: trim_result changed on edge 6\ntester: trim_result changed on edge 9\n")
    with pytest.raises(MeasureError):
        result_edge("tester: trim_result changed on edge six\n")


def test_sixth_decision_from_result_change():
    assert trim_figures(trim_table(change_us=50))["t_sixth_us"] == pytest.approx(50.0)


def test_sixth_decision_from_tester_phase_at_mid_scale():
    figures = trim_figures(trim_table(change_us=None))
    assert figures["trim_code"] == 0b100000
    assert figures["t_sixth_us"] == pytest.approx(30.0)


def test_missing_phase_fails():
    columns = trim_table()
    columns["v(ph2)"] = [0.0] * len(columns["time"])
    with pytest.raises(MeasureError):
        trim_figures(columns)


def test_missing_column_fails():
    columns = trim_table()
    del columns["v(pad)"]
    with pytest.raises(MeasureError):
        trim_figures(columns)


def test_table_file_read(tmp_path, monkeypatch):
    (tmp_path / "trim.txt").write_text(table_text(trim_table()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = measure("tester: trim sequence\ntester: trim_result changed on edge 6\n")
    assert figures["trim_code"] == 0b010110
    assert figures["result_edge"] == 6


def test_wrong_sequence_fails(tmp_path, monkeypatch):
    (tmp_path / "trim.txt").write_text(table_text(trim_table()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        measure("tester: function sequence\n")


def test_garbled_table_fails(tmp_path, monkeypatch):
    text = table_text(trim_table()).replace("e-05", "e-0x", 1)
    (tmp_path / "trim.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        measure("tester: trim sequence\n")


def test_missing_table_exits_non_zero(tmp_path, run_module):
    (tmp_path / "run.log").write_text("tester: trim sequence\n")
    result = run_module("trim")
    assert result.returncode != 0
