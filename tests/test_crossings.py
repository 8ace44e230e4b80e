"""Reading signoff's output at the crossings."""

import pytest

from tools.crossings import read_output

FIGURES = ("dac slow_cold: out_mid_v=1.2004, out_half_v=1.2001, out_step_v=1.2011, step_mv=0.68915, "
           "half_step_shift_mv=-0.34474, half_step_ratio=1.0005")
MET = "row dac_half_step, met on the schematic: 1.00047 (at least 0.8, at most 1.2) at slow_cold"
MISSED = "row ugf, missed on the schematic: 3.91 MHz (at least 4) at slow_cold"
LOOP = "loop slow_cold: ugf_mhz=3.91, pm_deg=71.2"
FOOTER = "Not a sign-off. Schematic of pumob_bias, pumob_ota, pumob_trim_dac; runs in build/crossings/slow_cold/dac/spec"


def test_known_run():
    print("reading a clean dac run")
    run = read_output("slow_cold", "dac", 0, "\n".join([FIGURES, MET, FOOTER]) + "\n")
    assert run.figures == [FIGURES]
    assert run.rows == [MET]
    assert run.missed == []
    assert run.failure == ""


@pytest.mark.parametrize("rows", [[MET, MISSED], [MISSED, MET]])
def test_missed_row_in_either_order(rows):
    print(f"counting misses in the rows {[row.split(',')[0] for row in rows]}")
    run = read_output("slow_cold", "loop", 1, "\n".join([LOOP, *rows, FOOTER]))
    assert run.missed == [MISSED]
    assert run.rows == rows
    assert run.failure == ""


def test_no_figures_line():
    print("a run with rows but no figures line fails")
    run = read_output("slow_cold", "dac", 0, "\n".join([MET, FOOTER]))
    assert run.failure.startswith("no figures line")


def test_nonzero_exit_without_rows():
    print("an error exit without rows fails, with the last line as its reason")
    text = "SIGNOFF ERROR: there is no corner slow_cold; there are tt, ss_cold, ss_hot, ff_hot\n"
    run = read_output("slow_cold", "dac", 2, text)
    assert run.failure
    assert "there is no corner slow_cold" in run.failure


def test_nonzero_exit_with_rows_met():
    print("an exit of 1 with every row met fails")
    run = read_output("slow_cold", "dac", 1, "\n".join([FIGURES, MET, FOOTER]))
    assert run.failure.startswith("signoff exited with 1")


def test_simulator_fault():
    print("an ngspice fault in place of the figures fails")
    fault = "trim slow_cold: ngspice: Timestep too small; see build/crossings/slow_cold/trim/spec/trim/run.log"
    not_measured = "row offset_trimmed, not measured: ngspice: Timestep too small"
    run = read_output("slow_cold", "trim", 1, "\n".join([fault, not_measured, FOOTER]))
    assert run.failure.startswith(fault)
    assert run.figures == []


def test_row_not_measured():
    print("a row that was not measured fails")
    not_measured = "row dac_half_step, not measured: out_half_v had a failed measure"
    run = read_output("slow_cold", "dac", 1, "\n".join([FIGURES, not_measured]))
    assert run.failure.startswith(not_measured)


GARBLED = ["", "\n\n", "dac slow_cold out_mid_v 1.2004\nrow\n", "Segmentation fault (core dumped)\n",
           f"{FIGURES}\nrow dac_half_step\n", f"{FIGURES}\nrow dac_half_step, 1.00047\n"]


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_or_empty_output(text):
    print(f"garbled output {text!r} fails")
    for status in (0, 1, -11):
        assert read_output("slow_cold", "dac", status, text).failure
