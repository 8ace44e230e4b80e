"""Real-number model against the transistors, as a command bench."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

from .logs import MeasureError, command, ngspice, once, read_table, values
from .settle import settling

BLOCKS = "benches/model.spice"
SCHMITT = "benches/model_schmitt.spice"
SEARCH = "benches/model_trim.spice"
SETTLE = "benches/settle.sp"
MODEL = "model/pumob.sv"
CONTROL = "rtl/pumob_ctrl.sv"
TESTBENCH = "benches/model_settle_tb.sv"
TRIM_TESTBENCH = "benches/model_trim_tb.sv"
HEADER = "model_parameters.svh"
OFFSETS_HEADER = "model_offsets.svh"
LEVELS = "model_trim_levels.txt"

RLOAD = 50.0
CLOAD = 20e-12
BITS = 6

# target codes of the injected offsets
# In each, the bit above the lowest set bit is clear, so the trial at the code comes right after a
# high decision. A model that has lost its half step sits on its decision there, keeps the high
# decision and ends a code low.
TARGETS = (58, 41, 29, 20, 9)
NEAR_DECISION = 0.1
HOLD_RANGE = 0.1

POINTS = ("model_out_mid", "model_level_v", "model_out_code0", "model_out_code63", "model_out_half",
          "model_vcm", "model_i_source", "model_i_sink", "model_sw_pad_drop", "model_i_pad")


def log(message):
    print(message, file=sys.stderr, flush=True)


def read_ac(text, sign=1.0):
    """Frequencies and complex values of a one-vector AC table from wrdata."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3 or rows[0][0] != "frequency" or len(rows[0]) != 3:
        raise MeasureError("the AC table has no frequency column and one complex vector")
    frequency, value = [], []
    for number, words in enumerate(rows[1:], start=2):
        try:
            f, real, imag = (float(word) for word in words)
        except ValueError:
            raise MeasureError(f"AC row {number} is not three numbers") from None
        frequency.append(f)
        value.append(sign * complex(real, imag))
    return numpy.array(frequency), numpy.array(value)


def doublet_fit(frequency, gm, upper):
    """Fast share, doublet time constant and second pole of gm(f) = gm0 (a + (1-a)/(1+s td)) / (1+s t2).

    The fit runs in the complex logarithm, from the first decade to `upper`, on a coarse grid and
    then on a fine one around the coarse grid's best point.
    """
    keep = (frequency >= 10 * frequency[0]) & (frequency <= upper)
    if keep.sum() < 10:
        raise MeasureError("too few AC points to fit the transconductance")
    s = 2j * math.pi * frequency[keep]
    measured = numpy.log(gm[keep] / gm[0])

    def search(shares, doublet_decades, pole_decades):
        share = shares[:, None, None, None]
        td = 1 / (2 * math.pi * 10 ** doublet_decades)[None, :, None, None]
        t2 = 1 / (2 * math.pi * 10 ** pole_decades)[None, None, :, None]
        model = numpy.log((share + (1 - share) / (1 + s * td)) / (1 + s * t2))
        error = numpy.sum(numpy.abs(model - measured) ** 2, axis=-1)
        index = numpy.unravel_index(int(numpy.argmin(error)), error.shape)
        return shares[index[0]], doublet_decades[index[1]], pole_decades[index[2]]

    # Keep the doublet a decade inside the band, where the second pole can't stand in for it.
    top = math.log10(upper) - 1
    share, doublet, pole = search(numpy.linspace(0.3, 1.0, 15), numpy.linspace(4, top, int((top - 4) * 10) + 1),
                                  numpy.linspace(6, 9.5, 36))
    share, doublet, pole = search(numpy.linspace(max(share - 0.05, 0.01), min(share + 0.05, 1.0), 21),
                                  numpy.linspace(doublet - 0.1, doublet + 0.1, 21),
                                  numpy.linspace(pole - 0.1, pole + 0.1, 21))
    return float(share), 1 / (2 * math.pi * 10 ** float(doublet)), 1 / (2 * math.pi * 10 ** float(pole))


def schmitt_trips(columns):
    """Input levels at which the comparator's output crosses half its swing, rising then falling."""
    for name in ("time", "v(in)", "v(out)"):
        if name not in columns:
            raise MeasureError(f"no {name} in the Schmitt table")
    vin, vout = columns["v(in)"], columns["v(out)"]
    half = (max(vout) + min(vout)) / 2
    if max(vout) - min(vout) < 0.5:
        raise MeasureError("the Schmitt output does not switch")
    crossings = []
    for index in range(1, len(vout)):
        before, after = vout[index - 1] - half, vout[index] - half
        if before * after < 0:
            share = before / (before - after)
            level = vin[index - 1] + share * (vin[index] - vin[index - 1])
            crossings.append((after > before, level))
    if [rising for rising, _ in crossings] != [True, False]:
        raise MeasureError(f"the Schmitt output crosses {len(crossings)} times, not once each way")
    return crossings[0][1], crossings[1][1]


def parameters(text, gm_table, yout_table, yout_trim_table, schmitt_table, vdd):
    """Model parameters from the block runs' printed points and tables."""
    points = once(text, POINTS)
    frequency, gm = read_ac(gm_table)
    frequency_y, admittance = read_ac(yout_table, sign=-1.0)
    if gm[0].real <= 0:
        raise MeasureError("the held OTA gives no positive transconductance")
    if admittance[0].real <= 0:
        raise MeasureError("the output admittance has no positive conductance")
    if points["model_i_pad"] <= 0:
        raise MeasureError("no current through sw_pad")

    found = {"GM": abs(gm[0]), "ROUT": 1 / admittance[0].real}

    # output capacitance at 100 kHz, where the conductance is still the low-frequency one
    index = int(numpy.argmin(abs(frequency_y - 1e5)))
    found["COUT"] = admittance[index].imag / (2 * math.pi * frequency_y[index])
    frequency_t, admittance_t = read_ac(yout_trim_table, sign=-1.0)
    index = int(numpy.argmin(abs(frequency_t - 1e5)))
    found["COUT_TRIM"] = admittance_t[index].imag / (2 * math.pi * frequency_t[index])

    # fit the doublet and second pole up to three times the loop's crossover
    crossover = found["GM"] / (2 * math.pi * (CLOAD + found["COUT"]))
    found["A_FAST"], found["TAU_D"], found["TAU2"] = doublet_fit(frequency, gm, 3 * crossover)

    found["ISOURCE"] = points["model_i_source"]
    found["ISINK"] = points["model_i_sink"]
    found["VOUT0"] = points["model_level_v"]
    found["VOS"] = points["model_out_mid"]
    found["STEP"] = (points["model_out_code63"] - points["model_out_code0"]) / 63
    found["HALF"] = points["model_out_half"] - points["model_out_mid"]
    found["RPAD_SW"] = points["model_sw_pad_drop"] / points["model_i_pad"]
    found["VTRIP_UP"], found["VTRIP_DN"] = schmitt_trips(read_table(schmitt_table))
    found["VCM"] = points["model_vcm"]
    found["VDD"] = vdd
    if found["COUT_TRIM"] > found["COUT"]:
        raise MeasureError("the output capacitance in trim mode exceeds the normal mode's")
    for name in ("COUT", "COUT_TRIM", "ISOURCE", "ISINK", "RPAD_SW"):
        if found[name] <= 0:
            raise MeasureError(f"{name} is {found[name]:.4g}, not positive")
    return found


def settle_body():
    """The settle bench's deck without its title line and its own copies of the cells."""
    lines = Path(SETTLE).read_text().splitlines()[1:]
    return [line for line in lines if not line.lower().startswith(".include spice/")]


def block_parameters(folder, vdd):
    """Run the block decks at the corner of $SIGNOFF_HEADER and return the model's parameters."""
    text = ngspice(folder, "model_blocks", [f".include {Path(BLOCKS).resolve()}"],
                   keep=("model_gm.txt", "model_yout.txt", "model_yout_trim.txt"))
    ngspice(folder, "model_schmitt", [f".include {Path(SCHMITT).resolve()}"], keep=("model_schmitt.txt",))
    return parameters(text, (folder / "model_gm.txt").read_text(), (folder / "model_yout.txt").read_text(),
                      (folder / "model_yout_trim.txt").read_text(), (folder / "model_schmitt.txt").read_text(), vdd)


def write_header(folder, found):
    """The parameters as SystemVerilog localparams P_NAME, in the folder that testbenches include from."""
    header = Path(folder, HEADER)
    header.write_text("".join(f"localparam real P_{name} = {value:.9g};\n" for name, value in found.items()))
    return header


def icarus(folder, name, sources, finished):
    """Compile sources with the parameter header's folder on the include path, run them, return stdout."""
    binary = folder / f"{name}.vvp"
    log(f"compiling {name}")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(binary),
                           *(str(Path(source).resolve()) for source in sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()}")
    log(f"running {name}")
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or finished not in done.stdout:
        raise MeasureError(f"{name} did not finish; see {name}.log")
    return done.stdout


def model_settle(folder, found):
    """Compile the model with the parameters and run its step; return its table's text."""
    write_header(folder, found)
    icarus(folder, "model_settle", [MODEL, TESTBENCH], "model step done")
    table = folder / "settle_model.txt"
    if not table.is_file():
        raise MeasureError("the model wrote no settle_model.txt")
    return table.read_text()


def search_code(text, prefix):
    """Final code of a six-trial search printed under PREFIX_trial, _out_v, _cmp and _code.

    Every trial must follow from the one before by the SAR rule: a high comparator clears the
    trial bit, and the next lower bit is set.
    """
    trials = values(text, f"{prefix}_trial")
    levels = values(text, f"{prefix}_out_v")
    decisions = values(text, f"{prefix}_cmp")
    final = once(text, [f"{prefix}_code"])[f"{prefix}_code"]
    if not len(trials) == len(levels) == len(decisions) == BITS:
        raise MeasureError(f"the search printed {len(trials)} trials, {len(levels)} levels and "
                           f"{len(decisions)} decisions, not {BITS} each")
    code = 1 << (BITS - 1)
    for step, (trial, decision) in enumerate(zip(trials, decisions)):
        if decision not in (0, 1):
            raise MeasureError(f"decision {decision:g} of trial {step + 1} is not 0 or 1")
        if trial != code:
            raise MeasureError(f"trial {step + 1} is {trial:g}, the SAR rule gives {code}")
        bit = 1 << (BITS - 1 - step)
        if decision:
            code -= bit
        if bit > 1:
            code += bit >> 1
    if final != code:
        raise MeasureError(f"the search ends on {final:g}, its decisions give {code}")
    return code


def deck_errors(text):
    """Lines of an ngspice log that report an error."""
    return [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]


def injected_offsets(found):
    """No offset for the nominal search, then one offset for each code of TARGETS.

    The search ends on code c where the trimmed offset VOS + V + STEP (c - 32) + HALF lies between
    -STEP and 0, so V = -(VOS + HALF + STEP (c - 31.5)) puts it half a step from either decision.
    VOS, STEP and HALF are the block runs' at the corner of the run.
    """
    for name in ("VOS", "STEP", "HALF"):
        if name not in found:
            raise MeasureError(f"{name} is missing")
    if found["STEP"] == 0:
        raise MeasureError("the DAC step is zero")
    return [0.0] + [-(found["VOS"] + found["HALF"] + found["STEP"] * (code - 31.5)) for code in TARGETS]


def write_offsets(folder, offsets):
    """The offsets as OFFSETS and injected(index), for the trim testbench to include."""
    lines = [f"localparam int OFFSETS = {len(offsets)};", "",
             "function automatic real injected(input int index);", "    case (index)"]
    lines += [f"        {index}: injected = {offset:.9g};" for index, offset in enumerate(offsets)]
    lines += ["        default: injected = 0.0;", "    endcase", "endfunction", ""]
    header = Path(folder, OFFSETS_HEADER)
    header.write_text("\n".join(lines))
    return header


def split_searches(text, prefix, offsets):
    """A log of several searches cut before each PREFIX_offset_v line, one part for each offset in order."""
    starts = [match.start() for match in re.finditer(rf"(?m)^\s*{re.escape(prefix)}_offset_v\s*=", text)]
    if len(starts) != len(offsets):
        raise MeasureError(f"the log holds {len(starts)} searches for {len(offsets)} offsets")
    parts = [text[start:end] for start, end in zip(starts, starts[1:] + [len(text)])]
    for number, (part, offset) in enumerate(zip(parts, offsets), start=1):
        printed = once(part, [f"{prefix}_offset_v"])[f"{prefix}_offset_v"]
        if abs(printed - offset) > 1e-9:
            raise MeasureError(f"search {number} ran at {printed:.6g} V, not at {offset:.6g} V")
    return parts


def model_trim(folder, found, offsets):
    """The model's own searches with pumob_ctrl in Icarus, one for each offset; return their trim_results."""
    write_header(folder, found)
    write_offsets(folder, offsets)
    text = icarus(folder, "model_trim", [MODEL, CONTROL, TRIM_TESTBENCH], "model search done")
    return [search_code(part, "model_search") for part in split_searches(text, "model_search", offsets)]


def decision_levels(columns, vdd):
    """Input offset at which each code's decision changes, at the falling trip (0) and the rising trip (1).

    The sweep's last point of a code at a trip is the settled one, and the points between the trips
    are passed over. The settled point's DAC lines must read the code, and the held voltage must lie
    within HOLD_RANGE, which a working DAC never nears.
    """
    names = ["v(code)", "v(select)", "level"] + [f"v(d{bit})" for bit in range(BITS)]
    for name in names:
        if name not in columns:
            raise MeasureError(f"no {name} in the table of decision levels")
    settled = {}
    for index, (code, select) in enumerate(zip(columns["v(code)"], columns["v(select)"])):
        if abs(code - round(code)) > 1e-6:
            raise MeasureError(f"row {index + 1} is at code {code:g}")
        if abs(select - round(select)) < 1e-6:
            settled[(round(code), round(select))] = index

    levels = {0: [], 1: []}
    for trip, name in ((0, "falling"), (1, "rising")):
        for code in range(1 << BITS):
            if (code, trip) not in settled:
                raise MeasureError(f"no level for code {code} at the {name} trip")
            index = settled[(code, trip)]
            for bit in range(BITS):
                line = columns[f"v(d{bit})"][index]
                if abs(line - (vdd if code >> bit & 1 else 0.0)) > 0.05 * vdd:
                    raise MeasureError(f"DAC line d{bit} is at {line:.3g} V for code {code}")
            level = columns["level"][index]
            if abs(level) > HOLD_RANGE:
                raise MeasureError(f"code {code} needs {level:.3g} V at the {name} trip, beyond the holding range")
            levels[trip].append(level)
    return levels


def transistor_search(levels, offset):
    """The SAR search on the transistors at an injected offset, from the decision levels.

    The OTA sees only the sum of the sources in series with its input, so an operating point with
    the offset injected there puts out above the trip exactly where the offset lies above the level.
    A trial turns high there, at the trip in force: the rising trip after a low decision and the
    falling trip after a high one, with the Schmitt inverter low before the first trial. Returns the
    final code and the trials as (code, trip, level, decision).
    """
    code, decision, trials = 1 << (BITS - 1), 0, []
    for step in range(BITS):
        trip = 0 if decision else 1
        level = levels[trip][code]
        decision = int(offset >= level if trip == 0 else offset > level)
        trials.append((code, trip, level, decision))
        bit = 1 << (BITS - 1 - step)
        if decision:
            code -= bit
        if bit > 1:
            code += bit >> 1
    return code, trials


def residual(levels, trials, offset, code):
    """Distance of the injected offset from the nearest decision of the transistors' search, in steps.

    The final code c holds between two decision levels. Above the level of code c, the trial at c
    turns high and the search ends below c. Below the level of code c + 1, the trial at c + 1 turns
    low and the search ends above c. Both codes are trials of every search that ends inside the
    range, and each level is taken at the trip that the search applied in that trial. The residual
    is the distance to the nearer of the two levels over the distance between them, so 0 lies on a
    decision and 0.5 in the middle of the step. At code 0 or 63 only one level bounds the code, and
    the step from it to the code beyond, at the same trip, is the unit.
    """
    applied = {trial: (trip, level) for trial, trip, level, _ in trials}
    top = (1 << BITS) - 1
    for number in (code, code + 1):
        if 0 < number <= top and number not in applied:
            raise MeasureError(f"the search ending on {code} never tried code {number}")

    if 0 < code < top:
        upper, lower = applied[code][1], applied[code + 1][1]
        distance, span = min(upper - offset, offset - lower), upper - lower
    elif code == 0:
        trip, lower = applied[1]
        distance, span = offset - lower, levels[trip][0] - lower
    else:
        trip, upper = applied[top]
        distance, span = upper - offset, levels[trip][top - 1] - upper
    if span <= 0:
        raise MeasureError(f"the decision levels around code {code} are not in order")
    if distance < 0:
        raise MeasureError(f"the offset lies outside the levels of code {code}")
    return distance / span


def transistor_levels(folder, found):
    """Decision levels of every code on the transistors, with the Schmitt trips of the block run."""
    body = [f".param trip_up = {found['VTRIP_UP']:.6g}", f".param trip_dn = {found['VTRIP_DN']:.6g}",
            f".include {Path(SEARCH).resolve()}"]
    ngspice(folder, "model_trim_levels", body, keep=(LEVELS,))

    # A failed operating point leaves ngspice running on, so its errors are looked for in the log.
    errors = deck_errors((folder / "model_trim_levels.log").read_text())
    if errors:
        raise MeasureError(f"the transistor sweep stopped: {errors[0]}")
    return decision_levels(read_table((folder / LEVELS).read_text()), found["VDD"])


def unity_gain_hz(found):
    """Unity-gain frequency of the model's follower with sw_pad closed onto the pad load.

    The loop gain is g(s) Z(s), with the model's transconductance and output node
        g(s) = GM (A_FAST + (1 - A_FAST) / (1 + s TAU_D)) / (1 + s TAU2)
        Z(s) = 1 / (1/ROUT + s COUT + 1 / (RPAD_SW + RLOAD + 1 / (s CLOAD)))
    and the figure is the frequency where |g Z| = 1, found on a log grid and refined by bisection.
    """
    for name in ("GM", "ROUT", "COUT", "TAU_D", "TAU2", "RPAD_SW"):
        if not found.get(name, 0) > 0:
            raise MeasureError(f"{name} is missing or not positive")
    if not 0 < found.get("A_FAST", 0) <= 1:
        raise MeasureError("A_FAST is missing or outside 0 to 1")

    def gain(frequency):
        s = 2j * math.pi * frequency
        gm = found["GM"] * (found["A_FAST"] + (1 - found["A_FAST"]) / (1 + s * found["TAU_D"]))
        gm /= 1 + s * found["TAU2"]
        pad = 1 / (found["RPAD_SW"] + RLOAD + 1 / (s * CLOAD))
        return abs(gm / (1 / found["ROUT"] + s * found["COUT"] + pad))

    grid = numpy.logspace(2, 11, 901)
    above = [gain(frequency) > 1 for frequency in grid]
    if not above[0] or above[-1]:
        raise MeasureError("the loop gain does not cross 1 between 100 Hz and 100 GHz")
    index = above.index(False)
    low, high = grid[index - 1], grid[index]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    return math.sqrt(low * high)


def compare(transistor, model):
    """Settling of both steps and their difference in percent of the transistors'."""
    if transistor["settle_us"] <= 0:
        raise MeasureError("the transistor step settles in no time")
    error = abs(model["settle_us"] - transistor["settle_us"]) / transistor["settle_us"] * 100
    return {
        "settle_error_pct": error,
        "settle_transistor_us": transistor["settle_us"],
        "settle_model_us": model["settle_us"],
        "rise_transistor_us": transistor["rise_us"],
        "fall_transistor_us": transistor["fall_us"],
        "rise_model_us": model["rise_us"],
        "fall_model_us": model["fall_us"],
    }


def trim_figures(offsets, model_codes, searches):
    """Both codes and the transistors' residual at each offset, with the largest difference.

    trim_differences_off_decision counts the offsets whose codes differ although the residual lies
    farther than NEAR_DECISION from a decision. The first offset is the nominal search's, and its
    figures keep the names without a number.
    """
    if not len(offsets) == len(model_codes) == len(searches):
        raise MeasureError(f"{len(offsets)} offsets, {len(model_codes)} model codes and {len(searches)} searches")
    figures, differences, clear = {}, [], 0
    for index, (offset, model_code, (transistor_code, steps)) in enumerate(zip(offsets, model_codes, searches)):
        name = f"trim{index}" if index else "trim"
        if index:
            figures[f"{name}_offset_mv"] = offset * 1e3
        figures[f"{name}_code_model"] = model_code
        figures[f"{name}_code_transistor"] = transistor_code
        figures[f"{name}_residual_steps"] = steps
        differences.append(abs(model_code - transistor_code))
        if model_code != transistor_code and steps > NEAR_DECISION:
            clear += 1
    figures["trim_code_difference"] = max(differences)
    figures["trim_differences_off_decision"] = clear
    return figures


def run():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    found = block_parameters(folder, float(os.environ["SIGNOFF_VDD"]))

    # transistor step of the settle bench
    ngspice(folder, "settle", settle_body(), keep=("settle.txt",))
    shutil.move(folder / "settle.txt", folder / "settle_transistor.txt")
    transistor = settling(read_table((folder / "settle_transistor.txt").read_text()))

    # model step
    model = settling(read_table(model_settle(folder, found)))

    # trim searches at the nominal and the injected offsets, model and transistors
    offsets = injected_offsets(found)
    model_codes = model_trim(folder, found, offsets)
    levels = transistor_levels(folder, found)
    searches = []
    for offset, model_code in zip(offsets, model_codes):
        code, trials = transistor_search(levels, offset)
        steps = residual(levels, trials, offset, code)
        log(f"offset {offset * 1e3:+.3f} mV: model {model_code}, transistors {code} "
            f"({' '.join(f'{trial}:{decision}' for trial, _, _, decision in trials)}), residual {steps:.3f} steps")
        searches.append((code, steps))
    codes = trim_figures(offsets, model_codes, searches)

    return {**compare(transistor, model), **codes, "ugf_mhz": unity_gain_hz(found) / 1e6,
            **{f"param_{name.lower()}": value for name, value in found.items()}}


def main():
    command(run, "model")


if __name__ == "__main__":
    main()
