"""Counts of the trim search and reset testbenches."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from pumob_meas import model, sar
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
    print("search testbench with the parameters of the typical block runs")
    text = simulate("bench", ROOT, tmp_path, include=CASES / "sar_parameters_tt")
    found = counts(text, BENCH)
    assert found["failures"] == 0
    assert found["checks"] > 4900


def test_search_bench_with_the_compensation_left_in_trim_mode_fails(tmp_path):
    print("search testbench with 9.6 pF more on out in both modes, so trim mode decides slowly")
    header = (CASES / "sar_parameters_tt" / "model_parameters.svh").read_text()
    slow = tmp_path / "parameters"
    slow.mkdir()
    lines = []
    for line in header.splitlines():
        if line.startswith(("localparam real P_COUT =", "localparam real P_COUT_TRIM =")):
            name, value = line.rstrip(";").split(" = ")
            line = f"{name} = {float(value) + 9.6e-12:.9g};"
        lines.append(line)
    (slow / "model_parameters.svh").write_text("\n".join(lines) + "\n")
    text = simulate("bench", ROOT, tmp_path, include=slow)
    assert counts(text, BENCH)["failures"] > 0


def test_search_bench_without_its_parameters_fails(tmp_path):
    with pytest.raises(MeasureError, match="iverilog"):
        simulate("bench", ROOT, tmp_path)


def test_search_command_without_a_corner_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, "-m", "pumob_meas.sar", "bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


def typical_parameters():
    found = {}
    for line in (CASES / "sar_parameters_tt" / model.HEADER).read_text().splitlines():
        name, value = line.removeprefix("localparam real P_").rstrip(";").split(" = ")
        found[name] = float(value)
    return found


def bench_on(tmp_path, monkeypatch, found):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setattr(model, "block_parameters", lambda folder, vdd: found)
    return sar.search_bench(tmp_path)


def test_search_bench_takes_the_block_runs_parameters(tmp_path, monkeypatch):
    # The block runs are replaced by their typical result with the DAC scaled down by half, step
    # and half step together, which the testbench must follow without a failure.
    typical = typical_parameters()
    scaled = {**typical, "STEP": 0.5 * typical["STEP"], "HALF": 0.5 * typical["HALF"]}
    print("search testbench on a DAC of half the typical step")
    figures = bench_on(tmp_path, monkeypatch, scaled)
    assert figures["failures"] == 0
    assert figures["param_step"] == pytest.approx(scaled["STEP"])
    assert "localparam real P_STEP = 0.000368252014;" in (tmp_path / model.HEADER).read_text()


def test_search_bench_fails_on_a_half_step_of_a_whole_step(tmp_path, monkeypatch):
    # The step halved alone leaves the half-step cell a whole step, so the rounding cases fail.
    typical = typical_parameters()
    print("search testbench with the half step as large as the step")
    figures = bench_on(tmp_path, monkeypatch, {**typical, "STEP": 0.5 * typical["STEP"]})
    assert figures["failures"] > 0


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
