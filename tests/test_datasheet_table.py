"""Datasheet results table."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
CONFIG = "tests/cases/datasheet/config.toml"
RUNS = {"gain": "tt", "noise": "tt", "trim": "tt_temp_27_vdd_3.0_sample_1", "drift": "tt_sample_1"}

sys.path.insert(0, str(ROOT / "tools"))
import datasheet_table  # noqa: E402


MODEL_LOG = """running model_blocks.sp
settle_error_pct = {error}
settle_transistor_us = 0.5
settle_model_us = {model}
param_gm = 0.001
param_isource = 0.000115
param_a_fast = 0.735
param_tau_d = 6.9e-08
param_tau2 = 4e-09
ugf_mhz = {ugf}
trim_code_model = {model_code}
trim_code_transistor = 31
"""
COMMAND_LOGS = {
    ("sar", "tt"): "failures = 0\nchecks = 4958\n",
    ("sar_reset", "tt"): "unknown_outputs = 0\n",
    ("flow", "tt"): "slack_slow_ns = 0.3177\nslack_fast_ns = -0.25\nviolations = 2\ncells = 121\n",
}


def lay_out_commands(spec, skip=()):
    """Command logs of the model, logic and flow benches; the model at ss_hot is 20 % slow."""
    for corner in datasheet_table.CORNERS:
        if corner in skip:
            continue
        (spec / "model" / corner).mkdir(parents=True)
        slow = corner == "ss_hot"
        text = MODEL_LOG.format(error=20.0 if slow else 4.0, model=0.6 if slow else 0.52,
                                ugf=5.1 if slow else 5.9, model_code=30 if slow else 31)
        (spec / "model" / corner / "command.log").write_text(text)
    for (bench, corner), text in COMMAND_LOGS.items():
        (spec / bench / corner).mkdir(parents=True)
        (spec / bench / corner / "command.log").write_text(text)


RAMP_LOG = """trip_rise_v = {rise}
trip_fall_v = 0.61
window_mv = {window}
stuck_ns = 3.2
idd_trip_peak_ua = 940
idd_trip_rise_avg_ua = 2.5
idd_trip_fall_avg_ua = 1.5
idd_on_ua = 0.000141
"""


def lay_out_ramps(spec, corners, samples=()):
    """Ramp runs at each corner; each sample adds 10 mV to the rising trip and 1 mV to the window."""
    for corner in corners:
        for index, name in enumerate([corner] + [f"{corner}_sample_{sample}" for sample in samples]):
            (spec / "ramp" / name).mkdir(parents=True)
            text = RAMP_LOG.format(rise=0.72 + 0.01 * index, window=0.2 + index)
            (spec / "ramp" / name / "post.log").write_text(text)


def lay_out_run(folder, report=None, values=None):
    """A run folder as signoff leaves it: report.json beside spec/ with its values and run folders."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(report if report is not None else (CASE / "report.json").read_text())
    (folder / "spec").mkdir()
    (folder / "spec" / "values.csv").write_text(values if values is not None else (CASE / "values.csv").read_text())
    for bench, run in RUNS.items():
        (folder / "spec" / bench / run).mkdir(parents=True)
        cells = "cells_schematic.spice" if bench == "drift" else "cells_extracted.spice"
        shutil.copy(CASE / cells, folder / "spec" / bench / run / "cells.spice")
    lay_out_commands(folder / "spec")
    lay_out_ramps(folder / "spec", datasheet_table.CORNERS)
    return folder / "report.json"


def rows_of(report):
    return {row.name: row for row in datasheet_table.read_report(report, CONFIG, "case run")}


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_known_report(tmp_path):
    print("rows of the test report against their known figures")
    rows = rows_of(lay_out_run(tmp_path / "run"))
    assert list(rows) == ["gain", "noise", "offset", "model_settling", "drift", "ratio"]

    gain = rows["gain"]
    assert (gain.low, gain.typical, gain.high) == ("61.5", "65", "70.25")
    assert (gain.limit, gain.unit, gain.result, gain.view) == ("at least 60", "dB", "met", "extracted core")

    noise = rows["noise"]
    assert (noise.low, noise.typical, noise.high, noise.limit) == ("12", "20", "28.5", "at most 30")

    offset = rows["offset"]
    assert (offset.low, offset.typical, offset.high) == ("-4.5", "0.5 (mean)", "3.5")
    assert offset.limit == "at least -20, at most 20"

    ratio = rows["ratio"]
    assert (ratio.low, ratio.typical, ratio.high, ratio.unit) == ("0.9998", "1.0004", "1.0004", "")

    drift = rows["drift"]
    assert (drift.low, drift.typical, drift.high) == ("1.5", "4 (mean of 2)", "6.5")
    assert (drift.limit, drift.result) == ("at most 5 (stretch)", "missed")
    assert drift.view == "schematic (core not extracted)"

    model = rows["model_settling"]
    assert model.result == "pending: the model is not built yet"
    assert (model.low, model.typical, model.high, model.view) == ("not built", "not built", "not built", "model")


def test_project_extraction_is_extracted(tmp_path):
    print("a bench that simulated the project's merged extraction is named extracted, not schematic")
    report = lay_out_run(tmp_path / "run")
    shutil.copy(CASE / "cells_merged.spice", tmp_path / "run" / "spec" / "gain" / RUNS["gain"] / "cells.spice")
    assert rows_of(report)["gain"].view == "extracted core"
    shutil.copy(CASE / "cells_schematic.spice", tmp_path / "run" / "spec" / "gain" / RUNS["gain"] / "cells.spice")
    assert rows_of(report)["gain"].view == "schematic (core not extracted)"
    (tmp_path / "run" / "spec" / "gain" / RUNS["gain"] / "cells.spice").write_text(
        "* The cells of bench\n* shifter\n.subckt shifter a b\n.ends\n")
    assert rows_of(report)["gain"].view == "schematic"


def test_values_in_either_order(tmp_path):
    print("the same rows from the values in written and reversed order")
    lines = (CASE / "values.csv").read_text().splitlines()
    reversed_values = "\n".join([lines[0]] + lines[:0:-1]) + "\n"
    forward = rows_of(lay_out_run(tmp_path / "forward"))
    backward = rows_of(lay_out_run(tmp_path / "backward", values=reversed_values))
    for name in forward:
        if name == "offset":
            continue
        assert forward[name] == backward[name]

    # The bounds of a statistic row are pairs, so reversing them keeps each midpoint
    assert backward["offset"].typical == "0.5 (mean)"


def test_swapped_range_fails(tmp_path):
    print("a report whose range runs from greatest to least")
    text = (CASE / "report.json").read_text().replace("from 61.5 to 70.25", "from 70.25 to 61.5")
    with pytest.raises(datasheet_table.TableError, match="least 70.25 above greatest 61.5"):
        rows_of(lay_out_run(tmp_path / "run", report=text))


def test_worst_at_the_wrong_end_fails(tmp_path):
    print("a lower-bounded row whose worst is its greatest value")
    text = (CASE / "report.json").read_text().replace("61.5 dB (at least 60) at ff_hot", "70.25 dB (at least 60) at ss_cold")
    with pytest.raises(datasheet_table.TableError, match="not the limiting end"):
        rows_of(lay_out_run(tmp_path / "run", report=text))


def test_lost_sign_fails(tmp_path):
    print("a report range that disagrees with the run's values by a sign")
    text = (CASE / "report.json").read_text().replace("from -4.5 to 3.5", "from 4.5 to 3.5")
    with pytest.raises(datasheet_table.TableError):
        rows_of(lay_out_run(tmp_path / "run", report=text))
    values = (CASE / "values.csv").read_text().replace("ss_hot, 3sigma of 3 samples\",-4.5", "ss_hot, 3sigma of 3 samples\",4.5")
    with pytest.raises(datasheet_table.TableError, match="disagree"):
        rows_of(lay_out_run(tmp_path / "other", values=values))


def test_limit_unlike_the_specification_fails(tmp_path):
    print("a report judged against another limit than the configuration's")
    text = (CASE / "report.json").read_text().replace("(at most 30)", "(at most 35)")
    with pytest.raises(datasheet_table.TableError, match="limit"):
        rows_of(lay_out_run(tmp_path / "run", report=text))


def test_garbled_row_fails(tmp_path):
    print("a row whose text is not a figure")
    text = (CASE / "report.json").read_text().replace("28.5 nV/rtHz (at most 30)", "about thirty nV/rtHz")
    with pytest.raises(datasheet_table.TableError, match="can't read"):
        rows_of(lay_out_run(tmp_path / "run", report=text))


def test_missing_row_fails(tmp_path):
    print("a report without one of the configuration's rows")
    report = json.loads((CASE / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != "noise"]
    with pytest.raises(datasheet_table.TableError, match="noise is not in the report"):
        rows_of(lay_out_run(tmp_path / "run", report=json.dumps(report)))


def run_script(*arguments):
    return subprocess.run([sys.executable, "tools/datasheet_table.py", "--run", "case run", "--config", CONFIG,
                           "--core-config", CONFIG, *map(str, arguments)], capture_output=True, text=True)


def ramp_config(folder):
    path = folder / "ramp.toml"
    path.write_text(f'include = "{CONFIG}"\n\n[[corner]]\nname = "skew"\nprocess = "sf"\n')
    return path


def test_script_writes_the_table(tmp_path):
    print("the script's tables, every report given")
    report = lay_out_run(tmp_path / "run")
    ramp_report = lay_out_run(tmp_path / "ramp")
    lay_out_ramps(tmp_path / "ramp" / "spec", ["skew"], samples=(1, 2))
    out = tmp_path / "table.rst"
    detector = tmp_path / "detector.rst"
    result = run_script("--report", report, "--core-report", report, "--out", out,
                        "--model-out", tmp_path / "model.rst", "--logic-out", tmp_path / "logic.rst",
                        "--ramp-report", ramp_report, "--ramp-config", ramp_config(tmp_path),
                        "--detector-out", detector)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith(".. Generated by tools/datasheet_table.py")
    assert "   * - gain\n     - Open-loop gain\n     - 61.5\n     - 65\n     - 70.25\n" in text
    assert "   * - skew, 3 runs\n     - 0.72 to 0.74\n" in detector.read_text()


def test_detector_table_keeps_each_corner_and_the_sample_range(tmp_path):
    print("detector table, a nominal corner and one with samples")
    lay_out_ramps(tmp_path, ["tt"])
    lay_out_ramps(tmp_path / "skewed", ["cold"], samples=(1, 2, 3))
    text = datasheet_table.detector_table([(tmp_path, "tt"), (tmp_path / "skewed", "cold")], "case run")
    assert "   * - tt\n     - 0.72\n     - 0.61\n     - 0.2\n     - 3.2\n     - 940\n     - 2.5\n     - 1.5\n     - 0.141\n" in text
    assert "   * - cold, 4 runs\n     - 0.72 to 0.75\n     - 0.61\n     - 0.2 to 3.2\n" in text


def test_detector_range_in_either_order(tmp_path):
    print("detector table, the widest sample first and last")
    for order in ((0.9, 0.7), (0.7, 0.9)):
        folder = tmp_path / str(order[0])
        for index, rise in enumerate(order):
            name = "cold" if index == 0 else "cold_sample_1"
            (folder / "ramp" / name).mkdir(parents=True)
            (folder / "ramp" / name / "post.log").write_text(RAMP_LOG.format(rise=rise, window=1))
        text = datasheet_table.detector_table([(folder, "cold")], "case run")
        assert "   * - cold, 2 runs\n     - 0.7 to 0.9\n" in text


def test_detector_table_without_a_figure_fails(tmp_path):
    print("detector table, a run that printed no falling trip")
    lay_out_ramps(tmp_path, ["tt"])
    log = tmp_path / "ramp" / "tt" / "post.log"
    log.write_text(log.read_text().replace("trip_fall_v = 0.61\n", ""))
    with pytest.raises(datasheet_table.TableError, match="trip_fall_v"):
        datasheet_table.detector_table([(tmp_path, "tt")], "case run")


def test_detector_table_without_a_corner_fails(tmp_path):
    print("detector table, no run at the corner")
    lay_out_ramps(tmp_path, ["tt"])
    with pytest.raises(datasheet_table.TableError, match="no ramp run at ss_cold"):
        datasheet_table.detector_table([(tmp_path, "tt"), (tmp_path, "ss_cold")], "case run")


def test_missing_report_fails(tmp_path):
    print("a missing report stops the script and writes nothing")
    out = tmp_path / "table.rst"
    report = lay_out_run(tmp_path / "run")
    result = run_script("--report", tmp_path / "absent.json", "--core-report", report, "--out", out)
    assert result.returncode == 1
    assert "no report at" in result.stderr
    assert not out.exists()


def test_truncated_report_fails(tmp_path):
    print("a truncated report stops the script and writes nothing")
    out = tmp_path / "table.rst"
    text = (CASE / "report.json").read_text()
    report = lay_out_run(tmp_path / "run", report=text[: len(text) // 2])
    result = run_script("--report", report, "--core-report", report, "--out", out)
    assert result.returncode == 1
    assert "not a readable report" in result.stderr
    assert not out.exists()


def test_report_without_spec_check_fails(tmp_path):
    print("a partial run that left the spec check out")
    report = json.loads((CASE / "report.json").read_text())
    report["not_run"] = ["spec"]
    path = lay_out_run(tmp_path / "run", report=json.dumps(report))
    with pytest.raises(datasheet_table.TableError, match="spec check was not run"):
        rows_of(path)


def test_model_table_keeps_each_corner(tmp_path):
    print("model table, the slow corner in its own row")
    lay_out_commands(tmp_path)
    text = datasheet_table.model_table(tmp_path, "case run")
    assert "   * - ss_hot\n     - 0.5\n     - 0.6\n     - 20\n     - 1\n     - 115\n" in text
    assert "   * - tt\n     - 0.5\n     - 0.52\n     - 4\n" in text
    assert "     - 4\n     - 5.1\n     - 30\n     - 31\n   * - ff_hot" in text


def test_model_table_without_a_corner_fails(tmp_path):
    print("model table with the ff_hot run missing")
    lay_out_commands(tmp_path, skip=("ff_hot",))
    with pytest.raises(datasheet_table.TableError, match="no command log"):
        datasheet_table.model_table(tmp_path, "case run")


def test_logic_table_keeps_signs(tmp_path):
    print("logic table, a negative slack and a violation count")
    lay_out_commands(tmp_path)
    text = datasheet_table.logic_table(tmp_path, "case run")
    assert "   * - flow.slack_fast_ns\n     - Worst slack at the fast corner (ns)\n     - -0.25\n" in text
    assert "   * - flow.violations\n     - Routing, antenna and design rule violations\n     - 2\n" in text


def test_figure_printed_twice_fails(tmp_path):
    print("a command log with a figure printed twice")
    lay_out_commands(tmp_path)
    log = tmp_path / "sar" / "tt" / "command.log"
    log.write_text(log.read_text() + "failures = 3\n")
    with pytest.raises(datasheet_table.TableError, match="printed twice"):
        datasheet_table.logic_table(tmp_path, "case run")
