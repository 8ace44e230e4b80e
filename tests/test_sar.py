"""Counts of the trim search and reset testbenches."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from pumob_meas.logs import MeasureError
from pumob_meas.sar import counts, simulate

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BENCH = ["failures", "checks"]


def test_failures_of_a_known_log():
    found = counts((CASES / "sar_three_failures.log").read_text(), BENCH)
    assert found == {"failures": 3, "checks": 4496}


def test_reset_count():
    text = "unknown: dac[5] = x\nunknown: trim_result[0] = x\nunknown_outputs = 2\n"
    assert counts(text, ["unknown_outputs"]) == {"unknown_outputs": 2}


def test_missing_end_line_fails():
    text = "FAIL watchdog: no end after 4000 clock periods\n"
    with pytest.raises(MeasureError):
        counts(text, BENCH)


def test_missing_failure_count_fails():
    with pytest.raises(MeasureError):
        counts("checks = 120\n", BENCH)


@pytest.mark.parametrize("line", ["failures = 3x", "failures = three", "failures = 1.5",
                                  "failures = -1", "failures = nan"])
def test_garbled_count_fails(line):
    with pytest.raises(MeasureError):
        counts(f"checks = 120\n{line}\n", BENCH)


def test_count_printed_twice_fails():
    with pytest.raises(MeasureError):
        counts("checks = 120\nfailures = 3\nchecks = 120\nfailures = 3\n", BENCH)


def test_no_checks_fails():
    with pytest.raises(MeasureError):
        counts("checks = 0\nfailures = 0\n", BENCH)


def test_more_failures_than_checks_fails():
    with pytest.raises(MeasureError):
        counts("checks = 3\nfailures = 6\n", BENCH)


def test_missing_source_fails(tmp_path):
    with pytest.raises(MeasureError, match="iverilog"):
        simulate("reset", tmp_path, tmp_path / "run")


def stand_in(root, body):
    """A project tree whose reset bench is replaced by a few lines."""
    (root / "benches").mkdir()
    (root / "rtl").mkdir()
    (root / "rtl" / "pumob_ctrl.sv").write_text((ROOT / "rtl" / "pumob_ctrl.sv").read_text())
    (root / "benches" / "sar_reset_tb.sv").write_text(f"module sar_reset_tb;\n{body}\nendmodule\n")


def test_simulator_error_fails(tmp_path):
    stand_in(tmp_path, 'initial $fatal(1, "stand-in error");')
    with pytest.raises(MeasureError, match="vvp"):
        simulate("reset", tmp_path, tmp_path / "run")


def test_bench_without_end_line_fails(tmp_path):
    stand_in(tmp_path, "initial $finish;")
    text = simulate("reset", tmp_path, tmp_path / "run")
    with pytest.raises(MeasureError):
        counts(text, ["unknown_outputs"])


def run(kind, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    print(f"running the {kind} testbench", file=sys.stderr)
    return subprocess.run([sys.executable, "-m", "pumob_meas.sar", kind], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_reset_bench_on_the_rtl(tmp_path):
    done = run("reset", tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[0] == "unknown_outputs = 0"


def test_search_bench_on_the_rtl(tmp_path):
    done = run("bench", tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.split("\n")
    assert lines[0] == "failures = 0"
    assert lines[1].startswith("checks = ") and int(lines[1].split("=")[1]) > 1000


def test_reset_bench_counts_a_planted_slip(tmp_path):
    print("reset test on a copy of the RTL whose dac is not forced low while disabled")
    copy = tmp_path / "project"
    for folder in ("rtl", "benches"):
        (copy / folder).mkdir(parents=True)
    (copy / "rtl" / "pumob_ctrl.sv").write_text((ROOT / "rtl" / "pumob_ctrl.sv").read_text())
    (copy / "benches" / "sar_reset_tb.sv").write_text((ROOT / "benches" / "sar_reset_tb.sv").read_text())
    patched = subprocess.run(["patch", "-p1", "-i", str(CASES / "sar_reset_dac_unforced.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    found = counts(simulate("reset", copy, tmp_path / "run"), ["unknown_outputs"])
    assert found == {"unknown_outputs": 6}
