"""Tests of the model's parameter extraction and of the model's own step."""

import math
import os
from pathlib import Path

import numpy
import pytest

from pumob_meas import model
from pumob_meas.logs import MeasureError, read_table
from pumob_meas.settle import settling

ROOT = Path(__file__).resolve().parents[1]


def ac_table(frequency, values, sign=1.0):
    rows = ["frequency i(vout_o) i(vout_o)"]
    rows += [f"{f:.9e} {sign * v.real:.9e} {sign * v.imag:.9e}" for f, v in zip(frequency, values)]
    return "\n".join(rows) + "\n"


def doublet_gm(frequency, gm0, share, doublet_hz, pole_hz):
    s = 2j * numpy.pi * frequency
    return gm0 * (share + (1 - share) / (1 + s / (2 * numpy.pi * doublet_hz))) / (1 + s / (2 * numpy.pi * pole_hz))


# transconductance fit
def test_fit_finds_a_known_doublet_and_pole():
    frequency = numpy.logspace(1, 9, 321)
    gm = doublet_gm(frequency, 1e-3, 0.7, 2e6, 60e6)
    share, td, t2 = model.doublet_fit(frequency, gm, 25e6)
    assert share == pytest.approx(0.7, abs=0.01)
    assert 1 / (2 * math.pi * td) == pytest.approx(2e6, rel=0.05)
    assert 1 / (2 * math.pi * t2) == pytest.approx(60e6, rel=0.1)


def test_fit_without_a_doublet_keeps_the_whole_current_fast():
    frequency = numpy.logspace(1, 9, 321)
    gm = doublet_gm(frequency, 1e-3, 1.0, 1e6, 40e6)
    share, _, t2 = model.doublet_fit(frequency, gm, 25e6)
    assert share > 0.97
    assert 1 / (2 * math.pi * t2) == pytest.approx(40e6, rel=0.1)


def test_fit_refuses_too_few_points():
    frequency = numpy.logspace(1, 3, 5)
    with pytest.raises(MeasureError):
        model.doublet_fit(frequency, doublet_gm(frequency, 1e-3, 0.7, 2e6, 60e6), 25e6)


# AC tables
def test_ac_table_reads_complex_values_with_sign():
    frequency, values = model.read_ac(ac_table([10, 100, 1000], [1 + 2j, 3 - 1j, -2j]), sign=-1.0)
    assert list(frequency) == [10, 100, 1000]
    assert values[0] == -1 - 2j
    assert values[1] == -3 + 1j


def test_ac_table_without_its_imaginary_part_fails():
    with pytest.raises(MeasureError):
        model.read_ac("frequency i(vout_o)\n10 1\n100 2\n")


def test_garbled_ac_row_fails():
    with pytest.raises(MeasureError):
        model.read_ac("frequency i(vout_o) i(vout_o)\n10 1 0\n100 x 0\n")


# Schmitt trips
def schmitt_table(rise_trip, fall_trip):
    rows = ["time v(in) v(out)"]
    for index in range(401):
        time = index * 0.1e-6
        vin = 0.6 + 1.2 * (time / 20e-6 if time <= 20e-6 else (40e-6 - time) / 20e-6)
        rising = time <= 20e-6
        high = vin > rise_trip if rising else vin > fall_trip
        rows.append(f"{time:.6e} {vin:.6e} {1.2 if high else 0.0:.6e}")
    return "\n".join(rows) + "\n"


def test_schmitt_trips_known_levels():
    rise, fall = model.schmitt_trips(read_table(schmitt_table(1.31, 1.16)))
    assert rise == pytest.approx(1.31, abs=0.01)
    assert fall == pytest.approx(1.16, abs=0.01)


def test_schmitt_that_never_switches_fails():
    with pytest.raises(MeasureError):
        model.schmitt_trips(read_table(schmitt_table(2.5, 2.5)))


# comparison
def test_comparison_in_both_orders():
    transistor = {"settle_us": 0.4, "rise_us": 0.4, "fall_us": 0.3}
    slow = {"settle_us": 0.5, "rise_us": 0.5, "fall_us": 0.2}
    fast = {"settle_us": 0.3, "rise_us": 0.3, "fall_us": 0.2}
    assert model.compare(transistor, slow)["settle_error_pct"] == pytest.approx(25.0)
    assert model.compare(transistor, fast)["settle_error_pct"] == pytest.approx(25.0)
    assert model.compare(slow, transistor)["settle_error_pct"] == pytest.approx(20.0)


def test_comparison_with_a_zero_step_fails():
    with pytest.raises(MeasureError):
        model.compare({"settle_us": 0.0, "rise_us": 0.0, "fall_us": 0.0}, {"settle_us": 0.3, "rise_us": 0.3, "fall_us": 0.2})


# block-run points
POINTS_LOG = """model_out_mid = 4.0e-04
model_level_v = 1.2
model_sw_pad_drop = 5.0e-03
model_i_pad = 1.0e-04
model_out_code0 = -2.1e-02
model_out_code63 = 2.31e-02
model_out_half = 6.0e-05
model_vcm = 1.199
model_i_source = 1.2e-04
model_i_sink = 0.9e-04
"""


def block_tables():
    frequency = numpy.logspace(1, 9, 321)
    gm = ac_table(frequency, doublet_gm(frequency, 1e-3, 0.75, 2e6, 50e6))
    admittance = 1 / 10e6 + 2j * numpy.pi * frequency * 0.1e-12
    yout = ac_table(frequency, admittance, sign=-1.0)
    yout_trim = ac_table(frequency, 1 / 10e6 + 2j * numpy.pi * frequency * 0.03e-12, sign=-1.0)
    return gm, yout, yout_trim, schmitt_table(1.3, 1.15)


def test_parameters_from_known_points():
    gm, yout, yout_trim, schmitt = block_tables()
    found = model.parameters(POINTS_LOG, gm, yout, yout_trim, schmitt, 3.3)
    assert found["GM"] == pytest.approx(1e-3, rel=1e-3)
    assert found["ROUT"] == pytest.approx(10e6, rel=1e-3)
    assert found["COUT"] == pytest.approx(0.1e-12, rel=0.02)
    assert found["COUT_TRIM"] == pytest.approx(0.03e-12, rel=0.02)
    assert found["VOS"] == pytest.approx(0.4e-3)
    assert found["STEP"] == pytest.approx(0.7e-3)
    assert found["HALF"] == pytest.approx(-0.34e-3)
    assert found["ISOURCE"] == pytest.approx(120e-6)
    assert found["ISINK"] == pytest.approx(90e-6)
    assert found["RPAD_SW"] == pytest.approx(50.0)
    assert found["VTRIP_UP"] > found["VTRIP_DN"]


def test_point_printed_twice_fails():
    gm, yout, yout_trim, schmitt = block_tables()
    with pytest.raises(MeasureError):
        model.parameters(POINTS_LOG + "model_vcm = 1.2\n", gm, yout, yout_trim, schmitt, 3.3)


def test_missing_point_fails():
    gm, yout, yout_trim, schmitt = block_tables()
    text = POINTS_LOG.replace("model_i_sink = 0.9e-04\n", "")
    with pytest.raises(MeasureError):
        model.parameters(text, gm, yout, yout_trim, schmitt, 3.3)


def test_trim_capacitance_above_normal_fails():
    print("the compensation switched out must lower the output capacitance, not raise it")
    gm, yout, yout_trim, schmitt = block_tables()
    with pytest.raises(MeasureError):
        model.parameters(POINTS_LOG, gm, yout_trim, yout, schmitt, 3.3)


# the model's own step
LINEAR = {"GM": 1e-3, "ROUT": 1e12, "COUT": 1e-15, "COUT_TRIM": 1e-15, "A_FAST": 1.0, "TAU_D": 1e-9, "TAU2": 1e-12,
          "ISOURCE": 1.0, "ISINK": 1.0, "VOUT0": 1.2, "VOS": 0.0, "STEP": 0.7e-3, "HALF": -0.35e-3,
          "RPAD_SW": 1e-3, "VTRIP_UP": 1.3, "VTRIP_DN": 1.15, "VCM": 1.2, "VDD": 3.3}


def model_step(tmp_path, **changes):
    os.chdir(ROOT)
    tmp_path.mkdir(parents=True, exist_ok=True)
    return settling(read_table(model.model_settle(tmp_path, {**LINEAR, **changes})))


def test_linear_model_settles_as_one_pole(tmp_path):
    # One pole of 20 pF through 1/gm plus 50 ohm, driven by the source's 10 ns ramp.
    tau = 20e-12 * (1 / 1e-3 + 50)
    ramp = 10e-9
    residue = tau / ramp * (math.exp(ramp / tau) - 1) / (1 + 1e-3 * 50)
    expected = (tau * math.log(residue / 1e-3)) * 1e6
    found = model_step(tmp_path)
    assert found["rise_us"] == pytest.approx(expected, rel=0.03)
    assert found["fall_us"] == pytest.approx(expected, rel=0.03)


def test_slew_limit_slows_only_its_own_edge(tmp_path):
    # 20 uA into 20 pF moves 1 V in 1 us.
    found = model_step(tmp_path, ISOURCE=20e-6)
    assert found["rise_us"] > 0.9
    assert found["fall_us"] < 0.3


def test_model_with_a_fifth_of_the_slew_current_misses(tmp_path):
    # The same step with 23 uA in place of 115 uA must be far outside the 15 % agreement.
    transistor = model_step(tmp_path / "reference", ISOURCE=115e-6, ISINK=115e-6)
    starved = model_step(tmp_path / "starved", ISOURCE=23e-6, ISINK=23e-6)
    assert model.compare(transistor, starved)["settle_error_pct"] > 100


# trim searches
CASES = ROOT / "tests" / "cases"


def search_log(prefix, trials, decisions, final):
    lines = []
    for trial, decision in zip(trials, decisions):
        lines += [f"{prefix}_trial = {trial}", f"{prefix}_out_v = {3.0 if decision else 0.1}",
                  f"{prefix}_cmp = {decision}"]
    return "\n".join(lines + [f"{prefix}_code = {final}", ""])


def test_transistor_search_of_the_typical_run():
    text = (CASES / "model_trim_search_tt.log").read_text()
    assert model.search_code(text, "search") == 31
    assert model.deck_errors(text) == []


def test_search_that_goes_up_every_step():
    # 32, keep, 48, clear, 40, ... ends on 32 after five high decisions
    text = search_log("model_search", [32, 48, 40, 36, 34, 33], [0, 1, 1, 1, 1, 1], 32)
    assert model.search_code(text, "model_search") == 32


def test_search_that_goes_down_then_up():
    text = search_log("search", [32, 16, 24, 20, 22, 23], [1, 0, 1, 0, 0, 1], 22)
    assert model.search_code(text, "search") == 22


def test_search_with_a_trial_off_the_rule_fails():
    text = search_log("search", [32, 48, 40, 36, 34, 33], [1, 1, 1, 1, 1, 1], 0)
    with pytest.raises(MeasureError, match="trial 2"):
        model.search_code(text, "search")


def test_search_with_a_wrong_final_code_fails():
    text = search_log("search", [32, 16, 24, 20, 22, 23], [1, 0, 1, 0, 0, 1], 23)
    with pytest.raises(MeasureError, match="ends on"):
        model.search_code(text, "search")


def test_search_with_five_trials_fails():
    text = search_log("search", [32, 16, 24, 20, 22], [1, 0, 1, 0, 0], 22)
    with pytest.raises(MeasureError):
        model.search_code(text, "search")


def test_search_with_a_failed_operating_point_fails():
    text = (CASES / "model_trim_search_tt.log").read_text()
    broken = text.replace("search_out_v = 0.105031", "Error: RHS \"v(out)\" invalid\nsearch_out_v = ", 1)
    assert model.deck_errors(broken) == ['Error: RHS "v(out)" invalid']
    with pytest.raises(MeasureError):
        model.search_code(broken, "search")


def test_search_with_an_unknown_result_fails():
    text = search_log("model_search", [32, 16, 24, 20, 22, 23], [1, 0, 1, 0, 0, 1], 22)
    with pytest.raises(MeasureError):
        model.search_code(text.replace("model_search_code = 22", "model_search_code = x"), "model_search")


def model_search(tmp_path, lsb, **changes):
    os.chdir(ROOT)
    tmp_path.mkdir(parents=True, exist_ok=True)
    found = {**LINEAR, **changes}
    return model.model_trim(tmp_path, {**found, "VOS": lsb * found["STEP"]}, [0.0])[0]


@pytest.mark.parametrize("lsb, code", [(5.3, 27), (-5.3, 37), (0.3, 32), (-0.6, 33), (40.0, 0), (-40.0, 63)])
def test_model_search_rounds_to_the_nearer_code(tmp_path, lsb, code):
    # The half step makes the search round: 5.3 LSB high takes 5 codes off.
    print(f"model search at {lsb} LSB")
    assert model_search(tmp_path, lsb) == code


def test_model_with_a_reversed_step_misses_the_transistor_code(tmp_path):
    # The typical transistor search ends on 31 from about half a step of offset. The same offset in
    # a model whose DAC steps the wrong way drives the search to a range end, which the row must see.
    print("model search with the DAC step reversed against the typical transistor search")
    transistor = model.search_code((CASES / "model_trim_search_tt.log").read_text(), "search")
    right = model_search(tmp_path / "right", 0.6)
    reversed_step = model_search(tmp_path / "reversed", 0.6, STEP=-LINEAR["STEP"], HALF=-LINEAR["HALF"])
    assert model.trim_figures([0.0], [right], [(transistor, 0.4)])["trim_code_difference"] <= 1
    assert model.trim_figures([0.0], [reversed_step], [(transistor, 0.4)])["trim_code_difference"] > 1


def test_model_search_without_the_half_step_truncates(tmp_path):
    assert model_search(tmp_path, -5.3, HALF=0.0) == 37
    assert model_search(tmp_path / "second", -5.7, HALF=0.0) == 37


# injected offsets
def test_injected_offsets_sit_mid_step():
    # With VOS 0.3 mV and an exact half step, 58 needs -(0.3 - 0.35 + 0.7 * 26.5) = -18.5 mV, and the
    # trimmed offset at every target lies half a step below zero.
    found = {**LINEAR, "VOS": 0.3e-3}
    offsets = model.injected_offsets(found)
    assert offsets[0] == 0.0
    assert offsets[1] == pytest.approx(-18.5e-3)
    assert len(offsets) == len(model.TARGETS) + 1
    for code, offset in zip(model.TARGETS, offsets[1:]):
        trimmed = found["VOS"] + offset + found["STEP"] * (code - 32) + found["HALF"]
        assert trimmed == pytest.approx(-found["STEP"] / 2, abs=1e-12)


def test_injected_offsets_spread_over_both_signs():
    offsets = model.injected_offsets({**LINEAR, "VOS": 0.3e-3})[1:]
    assert min(offsets) < -15e-3
    assert max(offsets) > 15e-3


def test_injected_offsets_without_a_step_fail():
    with pytest.raises(MeasureError):
        model.injected_offsets({"VOS": 0.0, "HALF": 0.0})
    with pytest.raises(MeasureError):
        model.injected_offsets({"VOS": 0.0, "STEP": 0.0, "HALF": 0.0})


# decision levels
def linear_level(code, trip, step=0.7e-3, offset=0.05e-3, hysteresis=0.01e-3):
    """Level of a linear DAC, with the rising trip's a little above the falling trip's."""
    return -(offset + step * (code - 32)) + (hysteresis if trip else 0.0)


def levels_table(level=linear_level, vdd=3.3, skip=None, ramp=True):
    """Rows as the sweep writes them, a ramp row 0.1 mV off before each settled row."""
    rows = ["v-sweep v(code) v(select) v(out) level " + " ".join(f"v(d{bit})" for bit in range(6))]
    point = 0
    for code in range(64):
        first = code % 2
        lines = [vdd * (code >> bit & 1) for bit in range(6)]
        shares = (0.5, 1.0) if ramp else (1.0,)
        for trip in (first, 1 - first):
            if (code, trip) == skip:
                continue
            for share in shares:
                value = level(code, trip) + (1 - share) * 0.2e-3
                shown = [line * share for line in lines]
                rows.append(" ".join(f"{number:.9e}" for number in [point, code, trip, 1.2, value] + shown))
                point += 1
    return "\n".join(rows) + "\n"


def test_levels_of_a_linear_dac_read_back_at_both_trips():
    levels = model.decision_levels(read_table(levels_table()), 3.3)
    assert levels[0][32] == pytest.approx(-0.05e-3)
    assert levels[1][32] == pytest.approx(-0.04e-3)
    assert levels[0][0] - levels[0][63] == pytest.approx(63 * 0.7e-3)


def test_levels_take_the_settled_row_after_the_ramp():
    # The ramp rows lie 0.1 mV off and come first, so only the last row of each trip counts.
    levels = model.decision_levels(read_table(levels_table()), 3.3)
    assert levels[0][5] == pytest.approx(linear_level(5, 0))
    assert levels[1][6] == pytest.approx(linear_level(6, 1))


def test_rows_between_the_trips_are_passed_over():
    rows = levels_table(ramp=False).rstrip("\n").split("\n")
    rows.insert(5, " ".join(f"{number:.9e}" for number in [99, 2, 0.5, 1.2, 0.05, 0, 3.3, 0, 0, 0, 0]))
    levels = model.decision_levels(read_table("\n".join(rows) + "\n"), 3.3)
    assert levels[0][2] == pytest.approx(linear_level(2, 0))
    assert levels[1][2] == pytest.approx(linear_level(2, 1))


def test_levels_with_a_code_missing_fail():
    with pytest.raises(MeasureError, match="code 17"):
        model.decision_levels(read_table(levels_table(skip=(17, 1))), 3.3)


def test_levels_with_a_dac_line_off_the_code_fail():
    # A swapped pair of bits shows in the DAC lines of the settled rows.
    table = read_table(levels_table(ramp=False))
    table["v(d0)"], table["v(d1)"] = table["v(d1)"], table["v(d0)"]
    with pytest.raises(MeasureError, match="DAC line"):
        model.decision_levels(table, 3.3)


def test_levels_beyond_the_holding_range_fail():
    with pytest.raises(MeasureError, match="holding range"):
        model.decision_levels(read_table(levels_table(level=lambda code, trip: 0.5 if code == 9 else 0.0)), 3.3)


def test_levels_without_the_level_column_fail():
    table = read_table(levels_table())
    del table["level"]
    with pytest.raises(MeasureError):
        model.decision_levels(table, 3.3)


def test_levels_at_a_fractional_code_fail():
    table = read_table(levels_table())
    table["v(code)"][3] = 0.5
    with pytest.raises(MeasureError):
        model.decision_levels(table, 3.3)


# transistor search
LINEAR_LEVELS = {trip: [linear_level(code, trip) for code in range(64)] for trip in (0, 1)}


@pytest.mark.parametrize("lsb, code", [(5.3, 27), (-5.3, 37), (0.3, 32), (-0.6, 33), (40.0, 0), (-40.0, 63)])
def test_transistor_search_rounds_as_the_model_does(lsb, code):
    # The levels stand for VOS 0.4 mV and the half step, so the model's offset of lsb steps is an
    # injected offset of lsb steps less 0.4 mV.
    offset = lsb * 0.7e-3 - 0.4e-3
    found, trials = model.transistor_search(LINEAR_LEVELS, offset)
    assert found == code
    assert trials[0][0] == 32


def test_transistor_search_follows_the_trip_in_force():
    # 5 uV above code 32's falling level is below its rising one, which applies to the first trial.
    offset = linear_level(32, 0) + 5e-6
    code, trials = model.transistor_search(LINEAR_LEVELS, offset)
    assert trials[0][1:] == (1, linear_level(32, 1), 0)
    assert code == 32

    # 5 uV above code 33's falling level reads high after the high decision at 34.
    offset = linear_level(33, 0) + 5e-6
    code, trials = model.transistor_search(LINEAR_LEVELS, offset)
    assert [trial[0] for trial in trials] == [32, 48, 40, 36, 34, 33]
    assert trials[-1][1:] == (0, linear_level(33, 0), 1)
    assert code == 32

    # 5 uV above code 35's falling level reads low after the low decision at 34.
    offset = linear_level(35, 0) + 5e-6
    code, trials = model.transistor_search(LINEAR_LEVELS, offset)
    assert [trial[0] for trial in trials] == [32, 48, 40, 36, 34, 35]
    assert [trial[3] for trial in trials] == [0, 1, 1, 1, 0, 0]
    assert trials[-1][1:] == (1, linear_level(35, 1), 0)
    assert code == 35


def test_transistor_search_of_the_typical_table():
    # Decision levels of the extracted core at tt and the offsets from that run's block parameters.
    print("transistor searches on the typical table of decision levels")
    levels = model.decision_levels(read_table((CASES / "model_trim_levels_tt.txt").read_text()), 3.3)
    found = tt_parameters()
    codes, residuals = [], []
    for offset in model.injected_offsets(found):
        code, trials = model.transistor_search(levels, offset)
        codes.append(code)
        residuals.append(model.residual(levels, trials, offset, code))
    assert codes == [31] + list(model.TARGETS)
    assert residuals[0] == pytest.approx(0.103, abs=0.005)
    assert all(0.4 < steps <= 0.5 for steps in residuals[1:])


# residual
def test_residual_in_the_middle_of_a_step():
    offset = (linear_level(40, 1) + linear_level(41, 1)) / 2
    code, trials = model.transistor_search(LINEAR_LEVELS, offset)
    assert code == 40
    assert model.residual(LINEAR_LEVELS, trials, offset, code) == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("share, expected", [(0.1, 0.1), (0.9, 0.1), (0.3, 0.3), (0.7, 0.3)])
def test_residual_near_either_decision(share, expected):
    # One trip for every trial, so that the step is exactly 0.7 mV.
    levels = {0: LINEAR_LEVELS[0], 1: LINEAR_LEVELS[0]}
    lower, upper = levels[0][21], levels[0][20]
    offset = lower + share * (upper - lower)
    code, trials = model.transistor_search(levels, offset)
    assert code == 20
    assert model.residual(levels, trials, offset, code) == pytest.approx(expected)


def test_residual_at_the_range_ends_uses_the_next_step():
    levels = {0: LINEAR_LEVELS[0], 1: LINEAR_LEVELS[0]}
    top = levels[0][1] + 0.35e-3
    code, trials = model.transistor_search(levels, top)
    assert code == 0
    assert model.residual(levels, trials, top, code) == pytest.approx(0.5)
    bottom = levels[0][63] - 2.1e-3
    code, trials = model.transistor_search(levels, bottom)
    assert code == 63
    assert model.residual(levels, trials, bottom, code) == pytest.approx(3.0)


def test_residual_without_the_trial_above_fails():
    offset = (linear_level(40, 1) + linear_level(41, 1)) / 2
    code, trials = model.transistor_search(LINEAR_LEVELS, offset)
    with pytest.raises(MeasureError, match="never tried"):
        model.residual(LINEAR_LEVELS, [trial for trial in trials if trial[0] != 41], offset, code)


def test_residual_of_levels_out_of_order_fails():
    offset = (linear_level(40, 1) + linear_level(41, 1)) / 2
    code, trials = model.transistor_search(LINEAR_LEVELS, offset)
    swapped = [(trial, trip, -level, decision) for trial, trip, level, decision in trials]
    with pytest.raises(MeasureError):
        model.residual(LINEAR_LEVELS, swapped, offset, code)


# trim figures
def test_code_difference_in_both_orders():
    assert model.trim_figures([0.0], [30], [(33, 0.4)])["trim_code_difference"] == 3
    assert model.trim_figures([0.0], [33], [(30, 0.4)])["trim_code_difference"] == 3
    assert model.trim_figures([0.0], [33], [(30, 0.4)])["trim_code_model"] == 33


def test_worst_difference_over_the_offsets_in_both_orders():
    offsets = [0.0, -5e-3, 5e-3]
    searches = [(31, 0.1), (39, 0.45), (24, 0.45)]
    assert model.trim_figures(offsets, [31, 41, 24], searches)["trim_code_difference"] == 2
    assert model.trim_figures(offsets, [31, 39, 26], searches)["trim_code_difference"] == 2
    figures = model.trim_figures(offsets, [31, 41, 24], searches)
    assert figures["trim1_offset_mv"] == pytest.approx(-5.0)
    assert figures["trim2_code_transistor"] == 24
    assert figures["trim2_residual_steps"] == pytest.approx(0.45)


def test_one_code_apart_counts_only_away_from_a_decision():
    offsets = [0.0, -5e-3, 5e-3]
    near = model.trim_figures(offsets, [32, 39, 24], [(31, 0.05), (39, 0.45), (24, 0.45)])
    assert near["trim_code_difference"] == 1
    assert near["trim_differences_off_decision"] == 0
    clear = model.trim_figures(offsets, [32, 40, 23], [(31, 0.05), (39, 0.45), (24, 0.11)])
    assert clear["trim_code_difference"] == 1
    assert clear["trim_differences_off_decision"] == 2


def test_trim_figures_with_a_search_missing_fail():
    with pytest.raises(MeasureError):
        model.trim_figures([0.0, 1e-3], [31, 30], [(31, 0.1)])


# the model's searches against the typical transistors
def tt_parameters():
    found = {}
    for line in (CASES / "model_parameters_tt.svh").read_text().splitlines():
        name, value = line.removeprefix("localparam real P_").rstrip(";").split(" = ")
        found[name] = float(value)
    return found


def compare_with_typical_table(tmp_path, **changes):
    os.chdir(ROOT)
    tmp_path.mkdir(parents=True, exist_ok=True)
    found = tt_parameters()
    offsets = model.injected_offsets(found)
    levels = model.decision_levels(read_table((CASES / "model_trim_levels_tt.txt").read_text()), 3.3)
    searches = []
    for offset in offsets:
        code, trials = model.transistor_search(levels, offset)
        searches.append((code, model.residual(levels, trials, offset, code)))
    codes = model.model_trim(tmp_path, {**found, **changes}, offsets)
    print(f"model codes {codes}, transistor codes {[code for code, _ in searches]}")
    return model.trim_figures(offsets, codes, searches)


def test_typical_model_matches_the_typical_transistors(tmp_path):
    figures = compare_with_typical_table(tmp_path)
    assert figures["trim_code_difference"] == 0
    assert figures["trim_differences_off_decision"] == 0


def test_model_with_a_doubled_step_fails_the_comparison(tmp_path):
    # Twice the step takes every target about halfway back to 100000, 13 codes short at 58.
    found = tt_parameters()
    figures = compare_with_typical_table(tmp_path, STEP=2 * found["STEP"], HALF=2 * found["HALF"])
    assert figures["trim_code_difference"] > 10
    assert figures["trim_differences_off_decision"] >= 4


def test_model_without_its_half_step_fails_the_comparison(tmp_path):
    # Each target's trial follows a high decision, which the model keeps on its decision level.
    figures = compare_with_typical_table(tmp_path, HALF=0.0)
    assert figures["trim_code_difference"] == 1
    assert figures["trim_differences_off_decision"] == len(model.TARGETS)


def test_model_searches_printed_out_of_order_fail():
    text = "model_search_offset_v = 0.001\nmodel_search_offset_v = 0\n"
    with pytest.raises(MeasureError, match="search 1"):
        model.split_searches(text, "model_search", [0.0, 0.001])
    with pytest.raises(MeasureError, match="2 searches for 3"):
        model.split_searches(text, "model_search", [0.0, 0.001, 0.002])


# unity-gain frequency
def one_pole_ugf(gm, resistance):
    return 1 / (2 * math.pi * 20e-12 * math.sqrt(1 / gm ** 2 - resistance ** 2))


def test_ugf_of_one_pole_through_the_pad_resistance():
    # |gm (R + 1/(jwC))| = 1 gives w = 1 / (C sqrt(1/gm^2 - R^2)), with R = 50 + 50 ohm.
    found = {**LINEAR, "RPAD_SW": 50.0, "COUT": 1e-18}
    assert model.unity_gain_hz(found) == pytest.approx(one_pole_ugf(1e-3, 100.0), rel=1e-3)


def test_ugf_follows_the_transconductance():
    found = {**LINEAR, "RPAD_SW": 1e-3, "COUT": 1e-18}
    assert model.unity_gain_hz(found) == pytest.approx(one_pole_ugf(1e-3, 50.001), rel=1e-3)
    assert model.unity_gain_hz({**found, "GM": 2e-3}) == pytest.approx(one_pole_ugf(2e-3, 50.001), rel=1e-3)


def test_ugf_counts_the_output_capacitance():
    found = {**LINEAR, "RPAD_SW": 1e-3, "COUT": 20e-12}
    assert model.unity_gain_hz(found) == pytest.approx(1e-3 / (2 * math.pi * 40e-12), rel=1e-3)


def test_ugf_above_the_doublet_sees_only_the_fast_share():
    # With the doublet at 10 kHz, only half of the current reaches the crossover near 4 MHz.
    found = {**LINEAR, "RPAD_SW": 1e-3, "COUT": 1e-18, "A_FAST": 0.5, "TAU_D": 1 / (2 * math.pi * 1e4)}
    assert model.unity_gain_hz(found) == pytest.approx(0.5e-3 / (2 * math.pi * 20e-12), rel=0.01)


def test_ugf_with_a_missing_parameter_fails():
    found = dict(LINEAR)
    del found["COUT"]
    with pytest.raises(MeasureError):
        model.unity_gain_hz(found)


def test_ugf_with_no_crossing_fails():
    with pytest.raises(MeasureError):
        model.unity_gain_hz({**LINEAR, "GM": 1e-15})


def test_model_with_the_compensation_switched_out_matches(tmp_path):
    print("9.6 pF more on out in normal mode, switched out in trim mode")
    found = tt_parameters()
    figures = compare_with_typical_table(tmp_path, COUT=found["COUT"] + 9.6e-12)
    assert figures["trim_code_difference"] == 0
    assert figures["trim_differences_off_decision"] == 0

