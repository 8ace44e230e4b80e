"""Release and flips of the level shifters on a slow logic supply."""

from .logs import MeasureError, main, table

TABLE = "ramp.txt"

# trim mode at code 111111
HIGH = ("trim", "en", "d0", "d1", "d2", "d3", "d4", "d5")
LOW = ("ch0", "ch1", "ch2", "ch3")
SHIFTERS = LOW + HIGH

FLIP_SHARE = 0.9
RAIL_SHARE = 0.1
TRIP_BAND = 0.02
# vdd_logic within 1 mV of its top or of zero counts as parked there
LEVEL_TOLERANCE = 1e-3
LEAST_HOLD = 1e-6


def output_column(name, complement=False):
    return f"v({name}_b)" if complement else f"v({name})"


def check_columns(columns):
    needed = ["time", "v(vdd)", "v(vdd_logic)", "v(logic_ok)", "idd"]
    needed += [output_column(name, complement) for name in SHIFTERS for complement in (False, True)]
    for name in needed:
        if name not in columns:
            raise MeasureError(f"the table has no column {name}")
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time does not increase from row to row")
    if min(columns["v(vdd)"]) <= 0:
        raise MeasureError("vdd is not up through the run")


def value_at(times, values, time):
    """Linear interpolation of a sampled waveform."""
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time:g} s lies outside the run")
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            share = (time - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossings(times, values, levels):
    """Times and directions (+1 up, -1 down) at which values pass levels, sample by sample."""
    found = []
    for index in range(1, len(times)):
        before = values[index - 1] - levels[index - 1]
        after = values[index] - levels[index]
        if (before >= 0) == (after >= 0):
            continue
        share = before / (before - after)
        time = times[index - 1] + share * (times[index] - times[index - 1])
        found.append((time, 1 if after >= 0 else -1))
    return found


def pieces(times, margins):
    """Parts of each sample step in which every margin is above zero, linear within the step.

    Yields (step, start, end) with start and end as shares of the step from sample step to the next."""
    for step in range(len(times) - 1):
        low, high = 0.0, 1.0
        for margin in margins:
            before, after = margin[step], margin[step + 1]
            if before > 0 and after > 0:
                continue
            if before <= 0 and after <= 0:
                high = low
                break
            crossing = before / (before - after)
            if before > 0:
                high = min(high, crossing)
            else:
                low = max(low, crossing)
        if high > low:
            yield step, low, high


def longest_run(times, margins):
    """Longest stretch of time in which every margin stays above zero."""
    longest = current = 0.0
    last = None
    for step, start, end in pieces(times, margins):
        length = (end - start) * (times[step + 1] - times[step])
        joined = last is not None and last == (step - 1, 1.0) and start == 0.0
        current = current + length if joined else length
        longest = max(longest, current)
        last = (step, end)
    return longest


def band_statistics(times, values, margins):
    """Peak and time average of values over the parts where every margin is above zero."""
    peak, area, length = None, 0.0, 0.0
    for step, start, end in pieces(times, margins):
        first = values[step] + start * (values[step + 1] - values[step])
        last = values[step] + end * (values[step + 1] - values[step])
        duration = (end - start) * (times[step + 1] - times[step])
        area += (first + last) / 2 * duration
        length += duration
        peak = max(value for value in (peak, first, last) if value is not None)
    if length <= 0:
        return None
    return peak, area / length


def window_mean(times, values, start, end):
    margins = [[time - start for time in times], [end - time for time in times]]
    found = band_statistics(times, values, margins)
    if found is None:
        raise MeasureError(f"no samples from {start:g} to {end:g} s")
    return found[1]


def plateaus(columns):
    """Index spans of vdd_logic at its top and parked at zero after the fall."""
    logic = columns["v(vdd_logic)"]
    times = columns["time"]
    top = max(logic)
    parked = [index for index, level in enumerate(logic) if level >= top - LEVEL_TOLERANCE]
    top_span = (parked[0], parked[-1])
    if any(level < top - LEVEL_TOLERANCE for level in logic[top_span[0]:top_span[1] + 1]):
        raise MeasureError("vdd_logic leaves its top level and comes back")

    # walk back from the end over the zero level
    low_start = len(logic)
    while low_start > 0 and abs(logic[low_start - 1]) <= LEVEL_TOLERANCE:
        low_start -= 1
    if low_start >= len(logic) - 1 or low_start <= top_span[1]:
        raise MeasureError("vdd_logic does not end parked at zero after its fall")
    low_span = (low_start, len(logic) - 1)

    for name, (first, last) in (("top", top_span), ("zero", low_span)):
        if times[last] - times[first] < LEAST_HOLD:
            raise MeasureError(f"vdd_logic holds at its {name} level for less than {LEAST_HOLD * 1e6:g} us")
    return top_span, low_span


def settled_mean(columns, values, span):
    """Average over the last half of a plateau."""
    times = columns["time"]
    start, end = times[span[0]], times[span[1]]
    return window_mean(times, values, (start + end) / 2, end)


def trips(columns):
    """Times at which logic_ok rises and falls through vdd/2."""
    half = [vdd / 2 for vdd in columns["v(vdd)"]]
    found = crossings(columns["time"], columns["v(logic_ok)"], half)
    rises = [time for time, direction in found if direction > 0]
    falls = [time for time, direction in found if direction < 0]
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"logic_ok rises {len(rises)} and falls {len(falls)} times, not once each")
    if falls[0] < rises[0]:
        raise MeasureError("logic_ok falls before it rises")
    return rises[0], falls[0]


def flip_time(columns, name, release, fall):
    """Time at which a high-input shifter's out passes 90 % of vdd after the release."""
    times, out = columns["time"], columns[output_column(name)]
    level = [FLIP_SHARE * vdd for vdd in columns["v(vdd)"]]
    if any(value >= high for time, value, high in zip(times, out, level) if time <= release):
        raise MeasureError(f"{name} is high before the release")
    rises = [time for time, direction in crossings(times, out, level) if direction > 0 and release <= time < fall]
    if not rises:
        raise MeasureError(f"{name} never flips while the shifters are released")
    return rises[0]


def stuck_time(columns, release_margin):
    """Longest time any output lies more than 10 % of vdd from both rails with the shifters released."""
    times, supply = columns["time"], columns["v(vdd)"]
    figures = {}
    for name in SHIFTERS:
        for complement in (False, True):
            out = columns[output_column(name, complement)]
            above_low = [value - RAIL_SHARE * vdd for value, vdd in zip(out, supply)]
            below_high = [(1 - RAIL_SHARE) * vdd - value for value, vdd in zip(out, supply)]
            figures[output_column(name, complement)] = longest_run(times, [above_low, below_high, release_margin])
    return max(figures.values())


def trip_current(columns, trip_level, first, last):
    """Peak and average vdd current while vdd_logic lies within the band of a trip, between two samples."""
    times = columns["time"][first:last + 1]
    logic = columns["v(vdd_logic)"][first:last + 1]
    current = columns["idd"][first:last + 1]
    margins = [[TRIP_BAND - (level - trip_level) for level in logic],
               [TRIP_BAND + (level - trip_level) for level in logic]]
    found = band_statistics(times, current, margins)
    if found is None:
        raise MeasureError(f"vdd_logic never lies within {TRIP_BAND * 1e3:g} mV of the trip at {trip_level:.4g} V")
    return found


def ramp(columns):
    check_columns(columns)
    times, logic = columns["time"], columns["v(vdd_logic)"]
    top_span, low_span = plateaus(columns)

    # detector trips
    rise, fall = trips(columns)
    if rise >= times[top_span[0]] or fall <= times[top_span[1]]:
        raise MeasureError("logic_ok does not rise on the way up and fall on the way down")
    figures = {"trip_rise_v": value_at(times, logic, rise), "trip_fall_v": value_at(times, logic, fall)}
    figures["release_v"] = figures["trip_rise_v"]

    # window to the last flip
    last = max(flip_time(columns, name, rise, fall) for name in HIGH)
    figures["flip_max_v"] = value_at(times, logic, last)
    figures["window_mv"] = (figures["flip_max_v"] - figures["release_v"]) * 1e3

    # half levels while released
    released = [ok - vdd / 2 for ok, vdd in zip(columns["v(logic_ok)"], columns["v(vdd)"])]
    figures["stuck_ns"] = stuck_time(columns, released) * 1e9

    # current near the trips, each on its own ramp
    rise_peak, rise_mean = trip_current(columns, figures["trip_rise_v"], 0, top_span[0])
    fall_peak, fall_mean = trip_current(columns, figures["trip_fall_v"], top_span[1], len(times) - 1)
    figures["idd_trip_rise_peak_ua"] = rise_peak * 1e6
    figures["idd_trip_fall_peak_ua"] = fall_peak * 1e6
    figures["idd_trip_peak_ua"] = max(rise_peak, fall_peak) * 1e6
    figures["idd_trip_rise_avg_ua"] = rise_mean * 1e6
    figures["idd_trip_fall_avg_ua"] = fall_mean * 1e6
    figures["idd_trip_avg_ua"] = max(rise_mean, fall_mean) * 1e6

    # settled current and outputs
    figures["idd_on_ua"] = settled_mean(columns, columns["idd"], top_span) * 1e6
    figures["idd_off_ua"] = settled_mean(columns, columns["idd"], low_span) * 1e6
    supply = settled_mean(columns, columns["v(vdd)"], low_span)
    lost = max(settled_mean(columns, columns[output_column(name)], low_span) for name in SHIFTERS)
    figures["lost_out_max_pct"] = lost / supply * 100
    return figures


def measure(_log, name=TABLE):
    return ramp(table(name))


if __name__ == "__main__":
    main(measure)
