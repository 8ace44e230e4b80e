"""Reading the flow's timing and routing reports."""

from pathlib import Path

import pytest

from pumob_meas.flow import count_drc, count_violations, read_text, read_timing, worst_slack
from pumob_meas.logs import MeasureError

CASES = Path(__file__).parent / "cases"


def timing_text(setup, hold, antenna=0, slew=0):
    return (f"worst slack max {setup}\nworst slack min {hold}\n"
            f"max slew violations {slew}\nmax capacitance violations 0\nmax fanout violations 0\n"
            f"[INFO ANT-0002] Found {antenna} net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
            "unrouted nets 0\nplaced cells 121\nDesign area 1765 um^2 18% utilization.\n")


def corner(setup=1.0, hold=1.0, slew=0, capacitance=0, fanout=0, antenna=0, unrouted=0):
    return {"setup_ns": setup, "hold_ns": hold, "max_slew": slew, "max_capacitance": capacitance,
            "max_fanout": fanout, "antenna_nets": antenna, "unrouted": unrouted}


def test_slack_of_a_known_report():
    timing = read_timing((CASES / "flow_sta_slow.log").read_text())
    assert timing["setup_ns"] == pytest.approx(12498.8623, abs=1e-4)
    assert timing["hold_ns"] == pytest.approx(0.3177, abs=1e-4)
    assert worst_slack(timing) == pytest.approx(0.3177, abs=1e-4)
    assert timing["cells"] == 121
    assert timing["area_um2"] == pytest.approx(1765)


def test_worst_of_setup_and_hold_in_either_order():
    assert worst_slack(read_timing(timing_text(0.25, 3.5))) == pytest.approx(0.25)
    assert worst_slack(read_timing(timing_text(3.5, 0.25))) == pytest.approx(0.25)


def test_negative_slack_keeps_its_sign():
    assert worst_slack(read_timing(timing_text(-0.4, 0.2))) == pytest.approx(-0.4)
    assert worst_slack(read_timing(timing_text(0.2, -0.4))) == pytest.approx(-0.4)


def test_line_order_does_not_matter():
    lines = timing_text(7.5, 0.5).splitlines()
    timing = read_timing("\n".join(reversed(lines)) + "\n")
    assert timing["setup_ns"] == pytest.approx(7.5)
    assert timing["hold_ns"] == pytest.approx(0.5)


def test_missing_hold_fails():
    text = timing_text(1.0, 2.0).replace("worst slack min 2.0\n", "")
    with pytest.raises(MeasureError):
        read_timing(text)


def test_unconstrained_slack_fails():
    with pytest.raises(MeasureError):
        read_timing(timing_text("INF", 0.3))


def test_garbled_slack_fails():
    with pytest.raises(MeasureError):
        read_timing(timing_text("0.3.1", 0.3))


def test_repeated_slack_fails():
    with pytest.raises(MeasureError):
        read_timing(timing_text(1.0, 2.0) + "worst slack max 0.5\n")


def test_missing_antenna_count_fails():
    text = timing_text(1.0, 2.0).replace("[INFO ANT-0002] Found 0 net violations.\n", "")
    with pytest.raises(MeasureError):
        read_timing(text)


def test_drc_of_a_known_report():
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert count_drc(report, (CASES / "flow_route.log").read_text()) == 2


def test_clean_route_counts_the_last_iteration():
    assert count_drc("", (CASES / "flow_route_clean.log").read_text()) == 0


def test_report_and_log_that_disagree_fail():
    with pytest.raises(MeasureError):
        count_drc("", (CASES / "flow_route.log").read_text())
    with pytest.raises(MeasureError):
        count_drc((CASES / "flow_route_drc.rpt").read_text(), (CASES / "flow_route_clean.log").read_text())


def test_garbled_drc_report_fails():
    with pytest.raises(MeasureError):
        count_drc("Metal Spacing on Metal2\n", "[INFO DRT-0199]   Number of violations = 0.\n")


def test_route_log_without_count_fails():
    with pytest.raises(MeasureError):
        count_drc("", "[INFO DRT-0198] Complete detail routing.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_text(tmp_path / "5_route_drc.rpt")


def test_violations_add_up():
    slow = corner(slew=2, antenna=1, unrouted=1)
    fast = corner(capacitance=3, fanout=5)
    assert count_violations(4, {"slow": slow, "fast": fast}) == 16
    assert count_violations(0, {"slow": corner(), "fast": corner()}) == 0


def test_flow_without_its_home_fails(run_module, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    done = run_module("flow")
    assert done.returncode != 0
    assert "FLOW_HOME" in done.stderr
    assert "slack" not in done.stdout
