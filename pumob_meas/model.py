"""Real-number model against the transistors, as a command bench."""

import math
import os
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

RLOAD = 50.0
CLOAD = 20e-12
BITS = 6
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


def parameters(text, gm_table, yout_table, schmitt_table, vdd):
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
    for name in ("COUT", "ISOURCE", "ISINK", "RPAD_SW"):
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
                   keep=("model_gm.txt", "model_yout.txt"))
    ngspice(folder, "model_schmitt", [f".include {Path(SCHMITT).resolve()}"], keep=("model_schmitt.txt",))
    return parameters(text, (folder / "model_gm.txt").read_text(), (folder / "model_yout.txt").read_text(),
                      (folder / "model_schmitt.txt").read_text(), vdd)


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


def model_trim(folder, found):
    """The model's own search with pumob_ctrl in Icarus; return its trim_result."""
    write_header(folder, found)
    text = icarus(folder, "model_trim", [MODEL, CONTROL, TRIM_TESTBENCH], "model search done")
    return search_code(text, "model_search")


def transistor_trim(folder, found):
    """Operating-point search on the transistors with the Schmitt trips of the block run."""
    body = [f".csparam trip_up = {found['VTRIP_UP']:.6g}", f".csparam trip_dn = {found['VTRIP_DN']:.6g}",
            f".include {Path(SEARCH).resolve()}"]
    text = ngspice(folder, "model_trim_search", body)

    # A failed operating point leaves ngspice running on, so its errors are looked for in the log.
    errors = deck_errors((folder / "model_trim_search.log").read_text())
    if errors:
        raise MeasureError(f"the transistor search stopped: {errors[0]}")
    return search_code(text, "search")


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


def trim_figures(model_code, transistor_code):
    return {
        "trim_code_model": model_code,
        "trim_code_transistor": transistor_code,
        "trim_code_difference": abs(model_code - transistor_code),
    }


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

    # trim searches, model and transistors
    codes = trim_figures(model_trim(folder, found), transistor_trim(folder, found))

    return {**compare(transistor, model), **codes, "ugf_mhz": unity_gain_hz(found) / 1e6,
            **{f"param_{name.lower()}": value for name, value in found.items()}}


def main():
    command(run, "model")


if __name__ == "__main__":
    main()
