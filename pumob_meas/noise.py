"""Input-referred noise density of the follower at 100 kHz."""

import math
import re

from .logs import MeasureError, main

POINT = re.compile(r"(?m)^point_code = (\S+)\s*\npoint_vin = (\S+)\s*$")
SOLVER = re.compile(r"(?m)^Using (.+?) as Direct Linear Solver")
LINE = re.compile(r"(?m)^((?:onoise|inoise)_.*?) = (\S+)\s*$")
SHOWN = 6


def solver(text):
    """Refuse a log in which any run used another solver than Sparse, because KLU breaks .noise."""
    used = set(SOLVER.findall(text))
    if not used:
        raise MeasureError("the log does not name the linear solver")
    if any(not name.startswith("SPARSE") for name in used):
        raise MeasureError(f"the noise runs used {', '.join(sorted(used))}, not Sparse")


def sections(text):
    """The noise lines printed after each point, keyed by its code and input level."""
    marks = list(POINT.finditer(text))
    if not marks:
        raise MeasureError("no noise points in the log")
    found = []
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        try:
            code, vin = int(mark[1]), float(mark[2])
        except ValueError:
            raise MeasureError(f"point {mark[1]!r}, {mark[2]!r} is not a code and a level") from None
        found.append((code, vin, text[mark.end():end]))
    return found


def generators(section):
    """Each printed noise power, checked to be finite and not negative."""
    powers = {}
    for name, word in LINE.findall(section):
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{name} has no number: {word!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {word}")
        if value < 0:
            raise MeasureError(f"{name} is negative ({word} V^2/Hz)")
        powers.setdefault(name, []).append(value)
    return powers


def device_name(name):
    return name.removeprefix("onoise_").removeprefix("n.").rsplit(".n", 1)[0]


def devices(powers):
    """Output noise power of each device, from its total line."""
    names = [name for name in powers if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        cut = [index for index, char in enumerate(name) if char == "_"]
        if any(name[:index] in powers for index in cut[1:]):
            continue
        if len(powers[name]) != 1:
            raise MeasureError(f"{name} is printed {len(powers[name])} times")
        totals[device_name(name)] = powers[name][0]
    return totals


def point(where, section):
    powers = generators(section)
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if len(powers.get(name, [])) != 1:
            raise MeasureError(f"{name} missing at {where}")
    output, referred = powers["onoise_spectrum"][0], powers["inoise_spectrum"][0]
    if output <= 0 or referred <= 0:
        raise MeasureError(f"zero total noise at {where}")
    parts = devices(powers)
    if abs(sum(parts.values()) - output) > 0.01 * output:
        raise MeasureError(f"device noise at {where} does not add up to the total")
    scale = referred / output
    density = {name: math.sqrt(power * scale) * 1e9 for name, power in parts.items()}
    return math.sqrt(referred) * 1e9, density


def worst_noise(text):
    solver(text)
    figures = {}
    worst = None
    for code, vin, section in sections(text):
        total, density = point(f"code {code}, {vin:g} V", section)
        figures[f"vn_nv_c{code}_{vin:g}".replace(".", "v")] = total
        if worst is None or total > worst[2]:
            worst = (code, vin, total, density)
    code, vin, total, density = worst
    figures["vn_100k_nv"] = total
    figures["vn_worst_code"] = code
    figures["vn_worst_vin"] = vin
    largest = sorted(density.items(), key=lambda item: item[1], reverse=True)[:SHOWN]
    for rank, (name, value) in enumerate(largest, start=1):
        figures[f"part{rank}_{re.sub(r'[^A-Za-z0-9]+', '_', name)}_nv"] = value
    return figures


if __name__ == "__main__":
    main(worst_noise)
