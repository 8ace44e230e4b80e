"""Worst unity-gain frequency and phase margin of the follower loop, with the board and without."""

import cmath
import math
import re

from .logs import MeasureError, main, once, table

# load 0 is the board behind sw_pad, 1 sw_pad closed onto a bare pad, 2 sw_pad open
BOARD, UNLOADED = 0, {1: "bare_pad", 2: "sw_pad_open"}
POINT = re.compile(r"(?m)^point_load = (\S+)\s*\npoint_code = (\S+)\s*\npoint_vin = (\S+)\s*$")


def phase_margin(phase_deg):
    """Margin from the loop's phase at unity gain, unwrapped to (-360, 0]."""
    wrapped = math.fmod(phase_deg, 360.0)
    if wrapped > 0:
        wrapped -= 360.0
    return 180.0 + wrapped


def second_pole(ugf_hz, margin_deg):
    """Frequency of one pole that would take the same phase at unity gain as all the others."""
    excess = 90.0 - margin_deg
    if excess <= 0:
        return math.inf
    return ugf_hz / math.tan(math.radians(excess))


def crossings(columns):
    """Frequency and phase margin at every fall of the loop gain through 0 dB, from a wrdata table."""
    try:
        freq, mag, phase = columns["frequency"], columns["mag"], columns["phase"]
    except KeyError as missing:
        raise MeasureError(f"the loop table has no {missing} column") from None
    if mag[0] <= 0:
        raise MeasureError(f"the loop gain is {mag[0]:.3g} dB at the first frequency, not above unity")
    found = []
    for i in range(len(freq) - 1):
        if mag[i] > 0 >= mag[i + 1]:
            t = mag[i] / (mag[i] - mag[i + 1])
            f = freq[i] * (freq[i + 1] / freq[i]) ** t
            found.append((f, phase_margin(phase[i] + t * (phase[i + 1] - phase[i]))))
    if not found:
        raise MeasureError("the loop gain never falls through unity")
    if mag[-1] > 0:
        raise MeasureError(f"the loop gain is {mag[-1]:.3g} dB at the last frequency, above unity")
    return found


def middlebrook(voltage, current):
    """Loop gain from the voltage run's -v(fb)/v(inn) and the current run's ratio of the injected
    current's parts into sw_fb's side and into the input's side: T = (Ti Tv - 1) / (Ti + Tv + 2)."""
    try:
        freq = voltage["frequency"]
        tv = [complex(a, b) for a, b in zip(voltage["tv_re"], voltage["tv_im"])]
        ti = [complex(a, b) for a, b in zip(current["ri_re"], current["ri_im"])]
    except KeyError as missing:
        raise MeasureError(f"a loop table has no {missing} column") from None
    if current.get("frequency") != freq:
        raise MeasureError("the voltage and current runs have different frequencies")
    mag, phase = [], []
    for v, i in zip(tv, ti):
        loop = (i * v - 1) / (i + v + 2)
        if loop == 0:
            raise MeasureError("the loop gain is zero")
        mag.append(20 * math.log10(abs(loop)))
        angle = math.degrees(cmath.phase(loop))
        # continuous phase, as the voltage run's cph
        if phase:
            angle += 360.0 * round((phase[-1] - angle) / 360.0)
        phase.append(angle)
    return {"frequency": freq, "mag": mag, "phase": phase}


def points(text):
    """Load, code, input level and the log's text for each point the deck printed."""
    marks = list(POINT.finditer(text))
    if not marks:
        raise MeasureError("no loop points in the log")
    found = []
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        try:
            load, code, vin = int(mark[1]), int(mark[2]), float(mark[3])
        except ValueError:
            raise MeasureError(f"point {mark[0]!r} is not a load, a code and a level") from None
        if load != BOARD and load not in UNLOADED:
            raise MeasureError(f"point with the unknown load {load}")
        found.append((load, code, vin, text[mark.end():end]))
    return found


def first_pole(loop):
    """Frequency at which the loop gain has fallen 3 dB below its value at the first frequency."""
    freq, mag = loop["frequency"], loop["mag"]
    level = mag[0] - 3.0
    for i in range(len(freq) - 1):
        if mag[i] > level >= mag[i + 1]:
            t = (mag[i] - level) / (mag[i] - mag[i + 1])
            return freq[i] * (freq[i + 1] / freq[i]) ** t
    raise MeasureError("the loop gain never falls 3 dB below its low-frequency value")


def worst_loop(text, read=table):
    figures = {}
    board, unloaded = [], []
    for load, code, vin, section in points(text):
        name = f"loop_l{load}_c{code}_{vin:g}"
        loop = middlebrook(read(f"{name}_v.txt"), read(f"{name}_i.txt"))
        found = crossings(loop)
        tag = f"c{code}_{vin:g}".replace(".", "v")
        if load == BOARD:
            ugf = found[0][0]
            margin = min(margin for f, margin in found)
            figures[f"pole1_khz_{tag}"] = first_pole(loop) / 1e3
            figures[f"pole2_equiv_mhz_{tag}"] = second_pole(ugf, margin) / 1e6
            board.append((ugf, margin, code, vin))
        else:
            figures[f"pm_{UNLOADED[load]}_deg_{tag}"] = min(margin for f, margin in found)
            for f, margin in found:
                unloaded.append((margin, f, load, code, vin))
    if not board:
        raise MeasureError("no point with the board's load")

    # check the transconductance copy, whose figures the deck prints
    for name, value in once(text, ("gm_10k_ms", "gm_6meg_ms")).items():
        if value <= 0:
            raise MeasureError(f"{name} is not positive")
        figures[name] = value

    slowest = min(board, key=lambda point: point[0])
    weakest = min(board, key=lambda point: point[1])
    figures["ugf_mhz"] = slowest[0] / 1e6
    figures["ugf_worst_code"] = slowest[2]
    figures["ugf_worst_vin"] = slowest[3]
    figures["pm_deg"] = weakest[1]
    figures["pm_worst_code"] = weakest[2]
    figures["pm_worst_vin"] = weakest[3]

    # without the board: each load's worst, and the worse of the two for the project's row
    seen = {point[2] for point in unloaded}
    if seen != set(UNLOADED):
        raise MeasureError(f"the log holds no point with the load {sorted(set(UNLOADED) - seen)}")
    for load, name in UNLOADED.items():
        own = [point for point in unloaded if point[2] == load]
        figures[f"pm_{name}_deg"] = min(own)[0]
        figures[f"ugf_{name}_mhz"] = max(point[1] for point in own) / 1e6
    worst = min(unloaded)
    figures["pm_open_deg"] = worst[0]
    figures["pm_open_load"] = worst[2]
    figures["pm_open_code"] = worst[3]
    figures["pm_open_vin"] = worst[4]
    return figures


if __name__ == "__main__":
    main(worst_loop)
