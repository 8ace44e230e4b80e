"""Offsets of the trim sequence and the time of its last decision."""

import re

from .logs import MeasureError, main, table

TABLE = "trim.txt"

# tester phases
IDLE = 1
SEARCH = 2
TRIMMED = 3
CODE_LOW = 4
CODE_HIGH = 5

# Each offset is averaged over the last 5 us of its phase.
WINDOW = 5e-6

# The tester leaves the search half a clock period plus 5 us after the decision that changed the result.
DECISION_TO_TRIMMED = 30e-6

PHASE_BITS = ["v(ph3)", "v(ph2)", "v(ph1)", "v(ph0)"]
RESULT_BITS = ["v(tr5)", "v(tr4)", "v(tr3)", "v(tr2)", "v(tr1)", "v(tr0)"]


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"the table has no column {name}")
    return columns[name]


def logic_threshold(columns):
    """Half the settled logic supply, since the bridges drive full vdd_logic levels."""
    threshold = column(columns, "v(vdd_logic)")[-1] / 2
    if threshold <= 0:
        raise MeasureError("vdd_logic is not up at the end of the run")
    return threshold


def words(columns, names, threshold):
    """Each sample of a bus, most significant bit first, as an integer."""
    bits = [column(columns, name) for name in names]
    return [sum(int(bit[index] > threshold) << (len(bits) - 1 - place) for place, bit in enumerate(bits))
            for index in range(len(bits[0]))]


def phase_span(times, phases, phase):
    """First and last time at which the tester shows a phase."""
    found = [time for time, value in zip(times, phases) if value == phase]
    if len(found) < 2:
        raise MeasureError(f"the run never reaches tester phase {phase}")
    return found[0], found[-1]


def window_mean(times, values, start, end):
    """Time average of a piecewise linear waveform from start to end."""
    if end <= start:
        raise MeasureError(f"empty window {start:g} to {end:g} s")
    if times[0] > start or times[-1] < end:
        raise MeasureError(f"the window {start:g} to {end:g} s leaves the run")
    area = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        low, high = max(t0, start), min(t1, end)
        if high <= low:
            continue
        v0, v1 = values[index - 1], values[index]
        slope = (v1 - v0) / (t1 - t0)
        area += (high - low) * (v0 + slope * ((low + high) / 2 - t0))
    return area / (end - start)


def phase_mean(times, values, phases, phase):
    """Average over the last WINDOW of a phase."""
    _, end = phase_span(times, phases, phase)
    return window_mean(times, values, end - WINDOW, end)


def sixth_decision(times, phases, results):
    """Time at which trim_result changes in the search, or else the time implied by the tester."""
    start, _ = phase_span(times, phases, SEARCH)
    first = times.index(start)
    for index in range(first, len(times)):
        if results[index] != results[first]:
            return times[index]
    trimmed, _ = phase_span(times, phases, TRIMMED)
    return trimmed - DECISION_TO_TRIMMED


def result_edge(text):
    """Clock edge on which the tester saw trim_result change, or None where it kept its reset value."""
    changed = re.findall(r"(?m)^tester: trim_result changed on edge (\d+)$", text)
    unchanged = re.search(r"(?m)^tester: trim_result unchanged after \d+ edges$", text)
    if len(changed) + bool(unchanged) != 1:
        raise MeasureError("the log does not tell on which edge trim_result changed")
    return int(changed[0]) if changed else None


def trim_figures(columns):
    times = column(columns, "time")
    threshold = logic_threshold(columns)
    phases = words(columns, PHASE_BITS, threshold)
    results = words(columns, RESULT_BITS, threshold)
    source = column(columns, "v(src)")
    error = [pad - vin for pad, vin in zip(column(columns, "v(pad)"), source)]

    untrimmed = phase_mean(times, error, phases, IDLE) * 1e3
    trimmed = phase_mean(times, error, phases, TRIMMED) * 1e3
    code_low = phase_mean(times, error, phases, CODE_LOW) * 1e3
    code_high = phase_mean(times, error, phases, CODE_HIGH) * 1e3
    _, trimmed_end = phase_span(times, phases, TRIMMED)
    vcm = phase_mean(times, column(columns, "v(xdut.vcm)"), phases, SEARCH)
    return {
        "vcm_v": vcm,
        "offset_untrimmed_mv": untrimmed,
        "offset_trimmed_mv": abs(trimmed),
        "offset_trimmed_signed_mv": trimmed,
        "offset_code0_mv": code_low,
        "offset_code63_mv": code_high,
        "trim_reach_low_mv": untrimmed - code_low,
        "trim_reach_high_mv": code_high - untrimmed,
        "trim_code": results[times.index(trimmed_end)],
        "t_sixth_us": sixth_decision(times, phases, results) * 1e6,
    }


def measure(text, name=TABLE):
    if "tester: trim sequence" not in text:
        raise MeasureError("the log does not show the tester's trim sequence")
    figures = trim_figures(table(name))
    edge = result_edge(text)
    if edge is not None:
        figures["result_edge"] = edge
    return figures


if __name__ == "__main__":
    main(measure)
