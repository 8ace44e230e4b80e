"""Channel tracking table of the demo."""

import pytest

from pumob_meas import demo
from pumob_meas.logs import MeasureError

LIMITS = """
[[spec]]
name = "function_corners"
figure = "function.track_error_mv"
max = 9.0
unit = "mV"

[[spec]]
name = "function_typical"
figure = "function.track_error_mv"
max = 2.5
unit = "mV"
"""


def post(errors):
    return "".join(f"track_error_ch{channel}_mv = {error}\n" for channel, error in enumerate(errors))


def waveforms(levels=(0.5, 0.9, 1.4, 1.8)):
    names = ["time"] + [f"v(src{channel})" for channel in range(4)]
    rows = [[0.0] + [0.0] * 4, [5e-6] + list(levels), [1e-5] + list(levels)]
    return " ".join(names) + "\n" + "".join(" ".join(str(value) for value in row) + "\n" for row in rows)


def test_limit_of_the_typical_row():
    assert demo.limit_mv(LIMITS) == 2.5


def test_limit_row_missing_fails():
    with pytest.raises(MeasureError):
        demo.limit_mv(LIMITS.replace("function_typical", "function_other"))


def test_each_channel_with_its_input_and_error():
    lines = demo.channel_table(post([0.22, 0.26, 0.3, 0.32]), waveforms(), 2.5)
    assert len(lines) == 5
    assert lines[1].split() == ["0", "0.50", "V", "0.220", "mV", "2.5", "mV", "met"]
    assert lines[4].split() == ["3", "1.80", "V", "0.320", "mV", "2.5", "mV", "met"]


def test_error_over_the_limit_is_missed_in_either_channel():
    for errors in ([3.1, 0.2, 0.2, 0.2], [0.2, 0.2, 0.2, 3.1]):
        lines = demo.channel_table(post(errors), waveforms(), 2.5)
        results = [line.split()[-1] for line in lines[1:]]
        assert results.count("missed") == 1
        assert results[errors.index(3.1)] == "missed"


def test_missing_channel_fails():
    with pytest.raises(MeasureError):
        demo.channel_table(post([0.22, 0.26, 0.3]), waveforms(), 2.5)


def test_garbled_waveforms_fail():
    text = waveforms().replace("0.9", "x", 1)
    with pytest.raises(MeasureError):
        demo.channel_table(post([0.22, 0.26, 0.3, 0.32]), text, 2.5)


def test_missing_run_folder_fails(tmp_path, capsys):
    assert demo.main([str(tmp_path)]) == 1
    assert "no " in capsys.readouterr().err
