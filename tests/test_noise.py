"""Input-referred noise at 100 kHz."""

import math

import pytest

from pumob_meas.logs import MeasureError
from pumob_meas.noise import worst_noise

PAIR = "onoise_n.xcore.xota.xm1.nsg13_hv_pmos"
SPARSE = "Using SPARSE 1.3 as Direct Linear Solver"


def point(code, vin, density_nv, gain, pair_share=0.75):
    """A printed noise point whose pair and pad resistor add up to the total."""
    referred = (density_nv * 1e-9) ** 2
    output = referred * gain ** 2
    pair, pad = pair_share * output, (1 - pair_share) * output
    return "\n".join([
        SPARSE,
        f"point_code = {code}",
        f"point_vin = {vin}",
        "frequency = 1.0000000000e+05",
        f"inoise_spectrum = {referred:.10e}",
        f"{PAIR} = {pair:.10e}",
        f"{PAIR}_flicker = {pair / 3:.10e}",
        f"{PAIR}_flicker = 0.0000000000e+00",
        f"{PAIR}_idid = {2 * pair / 3:.10e}",
        f"onoise_rpad = {pad:.10e}",
        f"onoise_rpad_thermal body noise = {pad:.10e}",
        f"onoise_spectrum = {output:.10e}",
    ])


def test_known_density_and_parts():
    print("one point of known density")
    figures = worst_noise(point(32, 1.2, 20.0, 0.9))
    assert figures["vn_100k_nv"] == pytest.approx(20.0, rel=1e-6)
    assert figures["vn_worst_code"] == 32
    assert figures["part1_xcore_xota_xm1_nv"] == pytest.approx(20.0 * math.sqrt(0.75), rel=1e-6)
    assert figures["part2_rpad_nv"] == pytest.approx(10.0, rel=1e-6)


def test_worst_input_in_either_order():
    print("worst input level, both orders")
    low, high = point(32, 0.5, 30.0, 0.9), point(32, 1.8, 20.0, 1.0)
    for text in (low + "\n" + high, high + "\n" + low):
        figures = worst_noise(text)
        assert figures["vn_100k_nv"] == pytest.approx(30.0, rel=1e-6)
        assert figures["vn_worst_vin"] == 0.5
        assert figures["vn_nv_c32_1v8"] == pytest.approx(20.0, rel=1e-6)


def test_worst_code_in_either_order():
    print("worst code, both orders")
    first, middle, last = point(0, 1.2, 22.0, 1.0), point(32, 1.2, 21.0, 1.0), point(63, 1.2, 26.0, 1.0)
    for text in (first + "\n" + middle + "\n" + last, last + "\n" + middle + "\n" + first):
        figures = worst_noise(text)
        assert figures["vn_100k_nv"] == pytest.approx(26.0, rel=1e-6)
        assert figures["vn_worst_code"] == 63
        assert figures["vn_nv_c0_1v2"] == pytest.approx(22.0, rel=1e-6)
    figures = worst_noise(point(0, 1.8, 26.0, 1.0) + "\n" + point(63, 1.8, 22.0, 1.0))
    assert figures["vn_worst_code"] == 0


def test_negative_generator_fails():
    text = point(32, 1.2, 20.0, 1.0).replace(f"{PAIR}_flicker = 0.0", f"{PAIR}_flicker = -1.0")
    with pytest.raises(MeasureError):
        worst_noise(text)


def test_nan_generator_fails():
    text = point(32, 1.2, 20.0, 1.0).replace(f"{PAIR}_flicker = 0.0000000000e+00", f"{PAIR}_flicker = nan")
    with pytest.raises(MeasureError):
        worst_noise(text)


def test_parts_that_miss_the_total_fail():
    text = point(32, 1.2, 20.0, 1.0).replace("onoise_rpad = ", "onoise_rpad = 9")
    with pytest.raises(MeasureError):
        worst_noise(text)


def test_missing_total_fails():
    lines = [line for line in point(32, 1.2, 20.0, 1.0).splitlines() if not line.startswith("inoise_spectrum")]
    with pytest.raises(MeasureError):
        worst_noise("\n".join(lines))


def test_garbled_code_fails():
    with pytest.raises(MeasureError):
        worst_noise(point(32, 1.2, 20.0, 1.0).replace("point_code = 32", "point_code = 3x2"))


def test_klu_run_fails():
    text = point(0, 1.2, 20.0, 1.0) + "\n" + point(32, 1.2, 20.0, 1.0).replace(SPARSE, "Using KLU as Direct Linear Solver")
    with pytest.raises(MeasureError):
        worst_noise(text)


def test_log_without_solver_fails():
    with pytest.raises(MeasureError):
        worst_noise(point(32, 1.2, 20.0, 1.0).replace(SPARSE, ""))


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        worst_noise("")


def test_post_command_exits_non_zero_on_a_negative_generator(run_module, tmp_path):
    print("running the post command on a log with a negative generator")
    text = point(32, 1.2, 20.0, 1.0).replace(f"{PAIR}_flicker = 0.0", f"{PAIR}_flicker = -1.0")
    (tmp_path / "run.log").write_text(text)
    result = run_module("noise")
    assert result.returncode != 0
    assert "negative" in result.stderr
