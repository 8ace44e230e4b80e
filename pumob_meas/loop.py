"""Worst unity-gain frequency and phase margin of the follower loop."""

import math

from .logs import MeasureError, main, once, values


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


def worst_loop(text):
    codes, inputs = values(text, "point_code"), values(text, "point_vin")
    ugfs, phases, poles = values(text, "point_ugf_hz"), values(text, "point_phase_deg"), values(text, "point_pole1_hz")
    count = len(ugfs)
    if count == 0 or any(len(column) != count for column in (codes, inputs, phases, poles)):
        raise MeasureError("the loop points are incomplete")
    figures = {}
    margins = [phase_margin(phase) for phase in phases]
    for code, vin, ugf, margin, pole in zip(codes, inputs, ugfs, margins, poles):
        tag = f"c{int(code)}_{vin:g}".replace(".", "v")
        figures[f"pole1_khz_{tag}"] = pole / 1e3
        figures[f"pole2_equiv_mhz_{tag}"] = second_pole(ugf, margin) / 1e6

    # check the transconductance copy, whose figures the deck prints
    for name, value in once(text, ("gm_10k_ms", "gm_6meg_ms")).items():
        if value <= 0:
            raise MeasureError(f"{name} is not positive")
        figures[name] = value

    slowest = min(range(count), key=ugfs.__getitem__)
    weakest = min(range(count), key=margins.__getitem__)
    figures["ugf_mhz"] = ugfs[slowest] / 1e6
    figures["ugf_worst_code"] = codes[slowest]
    figures["ugf_worst_vin"] = inputs[slowest]
    figures["pm_deg"] = margins[weakest]
    figures["pm_worst_code"] = codes[weakest]
    figures["pm_worst_vin"] = inputs[weakest]
    return figures


if __name__ == "__main__":
    main(worst_loop)
