"""Tracking, switch overlap, mux kick and pad release of the function sequence."""

from itertools import combinations

from .logs import MeasureError, main, table
from .trim import PHASE_BITS, SEARCH, WINDOW, column, logic_threshold, phase_mean, phase_span, words

TABLE = "function.txt"

DISABLED = 0
CHANNEL0 = 6
CHANNELS = 4
KICK_CHANNEL = 2

MUX_GATES = [f"g{channel}" for channel in range(CHANNELS)]
# tester relay onto the pad
FORCE_OHMS = 10e3

SWITCH_GATES = {"fb": "v(xdut.xsw.g_fb)", "cm_p": "v(xdut.xsw.g_cm_p)", "cm_n": "v(xdut.xsw.g_cm_n)"}


def gate_column(name):
    if name in SWITCH_GATES:
        return SWITCH_GATES[name]
    return f"v(xdut.xmux.{name})"


def conflicting_pairs():
    """Every pair of switches that must never be closed together."""
    pairs = list(combinations(MUX_GATES, 2))
    pairs += [(gate, "cm_p") for gate in MUX_GATES]
    pairs += [("fb", "cm_p"), ("fb", "cm_n")]
    return pairs


def closed_part(a, b):
    """Fraction range of a linear segment from a to b that lies above zero."""
    if a > 0 and b > 0:
        return 0.0, 1.0
    if a <= 0 and b <= 0:
        return None
    crossing = a / (a - b)
    return (crossing, 1.0) if b > a else (0.0, crossing)


def overlap_time(times, first, second, supply):
    """Total time that both gate drives are above half the supply, linear between samples."""
    total = 0.0
    for index in range(1, len(times)):
        parts = []
        for gate in (first, second):
            a = gate[index - 1] - supply[index - 1] / 2
            b = gate[index] - supply[index] / 2
            parts.append(closed_part(a, b))
        if None in parts:
            continue
        low = max(parts[0][0], parts[1][0])
        high = min(parts[0][1], parts[1][1])
        if high > low:
            total += (high - low) * (times[index] - times[index - 1])
    return total


def tracking(times, pad, columns, phases):
    figures = {}
    for channel in range(CHANNELS):
        phase = CHANNEL0 + channel
        source = column(columns, f"v(src{channel})")
        error = phase_mean(times, pad, phases, phase) - phase_mean(times, source, phases, phase)
        figures[f"track_error_ch{channel}_mv"] = abs(error) * 1e3
    figures["track_error_mv"] = max(figures.values())
    return figures


def overlaps(times, columns, supply):
    figures = {}
    for first, second in conflicting_pairs():
        time = overlap_time(times, column(columns, gate_column(first)), column(columns, gate_column(second)), supply)
        figures[f"overlap_{first}_{second}_ns"] = time * 1e9
    figures["overlap_max_ns"] = max(figures.values())
    return figures


def kick(columns, supply):
    """Largest excursion of the divider tap from its source while its channel is closed."""
    gate = column(columns, gate_column(MUX_GATES[KICK_CHANNEL]))
    tap = column(columns, f"v(in{KICK_CHANNEL})")
    source = column(columns, f"v(src{KICK_CHANNEL})")
    excursions = [abs(v - s) for g, v, s, vdd in zip(gate, tap, source, supply) if g > vdd / 2]
    if not excursions:
        raise MeasureError(f"channel {KICK_CHANNEL} never closes")
    return {"kick_mv": max(excursions) * 1e3}


def pad_release(times, columns, phases):
    """Current that the macro draws from the tester's relay while disabled and in trim mode."""
    source = column(columns, "v(force_src)")
    relay = column(columns, "v(force_mid)")
    current = [(s - r) / FORCE_OHMS for s, r in zip(source, relay)]
    off = phase_mean(times, current, phases, DISABLED) * 1e6
    trim = phase_mean(times, current, phases, SEARCH) * 1e6
    return {"pad_current_off_ua": off, "pad_current_trim_ua": trim, "pad_release_ua": max(abs(off), abs(trim))}


def pad_excursion(times, pad, phases):
    """How far the pad leaves the span between its held and its settled level after trim mode ends."""
    start, end = phase_span(times, phases, CHANNEL0)
    held = pad[times.index(start)]
    settled = phase_mean(times, pad, phases, CHANNEL0)
    low, high = min(held, settled), max(held, settled)
    window = [value for time, value in zip(times, pad) if start <= time <= end - WINDOW]
    beyond = max(max(low - value, value - high) for value in window)
    return {"pad_excursion_mv": max(beyond, 0.0) * 1e3}


def pad_waits(times, columns, supply):
    """Start and end of each wait from sw_fb closing to sw_pad starting to close."""
    fb = column(columns, gate_column("fb"))
    pad = column(columns, "v(xdut.xsw.g_pad)")
    waits, start = [], None
    for time, f, p, vdd in zip(times, fb, pad, supply):
        waiting = f > vdd / 2 and p <= vdd / 10
        if waiting and start is None:
            start = time
        elif not waiting and start is not None:
            # a wait counts only if sw_pad closes at its end, not if sw_fb opens again
            if p > vdd / 10:
                waits.append((start, time))
            start = None
    return waits


def wait_excursion(times, out, inp, start, end):
    """Largest distance of out from the input's level at the end of a wait, after out first reaches
    that level, and out's distance from the input when sw_pad starts to close. The input itself moves
    early in the wait, as sw_cm_p opens and the channel closes, so out is held to its final level."""
    kept = [(o, i) for time, o, i in zip(times, out, inp) if start <= time < end]
    if len(kept) < 2:
        raise MeasureError(f"the pad wait from {start * 1e6:.3f} us holds fewer than two samples")
    final = kept[-1][1]
    error = [o - final for o, i in kept]
    reached = next((k for k in range(1, len(error)) if (error[k - 1] > 0) != (error[k] > 0)), None)
    beyond = 0.0 if reached is None else max(abs(e) for e in error[reached:])
    return beyond, abs(kept[-1][0] - kept[-1][1])


def pad_wait(times, columns, supply):
    """Out's ringing before sw_pad closes, at every enable and trim exit of the sequence."""
    waits = pad_waits(times, columns, supply)
    if len(waits) < 2:
        raise MeasureError(f"the sequence shows {len(waits)} pad waits, not the enable and the trim exit")
    out, inp = column(columns, "v(xdut.out)"), column(columns, "v(xdut.inp)")
    figures = {}
    for index, (start, end) in enumerate(waits):
        beyond, left = wait_excursion(times, out, inp, start, end)
        figures[f"pad_wait{index}_ns"] = (end - start) * 1e9
        figures[f"pad_wait{index}_excursion_mv"] = beyond * 1e3
        figures[f"pad_wait{index}_left_mv"] = left * 1e3
    figures["pad_wait_min_ns"] = min(end - start for start, end in waits) * 1e9
    figures["wait_excursion_mv"] = max(figures[f"pad_wait{k}_excursion_mv"] for k in range(len(waits)))
    figures["wait_left_mv"] = max(figures[f"pad_wait{k}_left_mv"] for k in range(len(waits)))
    return figures


def function_figures(columns):
    times = column(columns, "time")
    supply = column(columns, "v(vdd)")
    phases = words(columns, PHASE_BITS, logic_threshold(columns))
    figures = tracking(times, column(columns, "v(pad)"), columns, phases)
    figures.update(overlaps(times, columns, supply))
    figures.update(kick(columns, supply))
    figures.update(pad_release(times, columns, phases))
    figures.update(pad_excursion(times, column(columns, "v(pad)"), phases))
    figures.update(pad_wait(times, columns, supply))
    return figures


def measure(text, name=TABLE):
    if "tester: function sequence" not in text:
        raise MeasureError("the log does not show the tester's function sequence")
    return function_figures(table(name))


if __name__ == "__main__":
    main(measure)
