"""Datasheet plots"""

import argparse
import datetime
import glob
import math
import re
import sys
from pathlib import Path

import matplotlib

from pumob_meas.logs import MeasureError, read_table
from pumob_meas.loop import middlebrook

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OUT = Path("doc/plots")
SIZE = (6.4, 4.0)
DPI = 100

LOOP = Path("build/signoff/pumob/spec/loop/tt")
NOISE = Path("build/signoff/pumob/spec/noise/tt")
SIGNOFF = Path("build/signoff/pumob/spec")
MODEL_RUNS = "build/signoff/pumob/spec/model/tt*"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    """Data that a plot can't be made from."""


def read_wrdata(path):
    """Columns of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames, by name."""
    try:
        return read_table(Path(path).read_text(errors="replace"))
    except FileNotFoundError:
        raise PlotError(f"no data at {path}") from None
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def read_figures(path):
    """Figures printed as 'name = number' in a post log."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PlotError(f"no figures at {path}") from None
    return {match[1]: float(match[2]) for match in re.finditer(rf"(?m)^(\w+) = ({NUMBER})\s*$", text)}


def run_date(path):
    stamp = Path(path).stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()


def column(table, name, path):
    if name not in table:
        raise PlotError(f"{path} has no column {name}")
    return table[name]


def save(figure, out):
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


LOADS = {"0": ("board", "tab:blue"), "1": ("sw_pad closed, bare pad", "tab:green"), "2": ("sw_pad open", "tab:red")}


def plot_loop(folder, out, loads):
    """Loop gain of the given loads from each point's voltage and current runs, mid-scale at 1.2 V on top."""
    files = sorted(Path(folder).glob(f"loop_l[{loads}]_c*_*_v.txt"))
    if not files:
        raise PlotError(f"no loop_l[{loads}] tables in {folder}; the loop bench writes them")
    figures = read_figures(Path(folder) / "post.log")

    # Combine each point's two runs
    curves = []
    for path in files:
        match = re.fullmatch(r"loop_l(\d)_c(\d+)_([\d.]+)_v\.txt", path.name)
        if not match:
            raise PlotError(f"{path.name} is not a loop table's name")
        try:
            loop = middlebrook(read_wrdata(path), read_wrdata(path.with_name(path.name[:-6] + "_i.txt")))
        except MeasureError as error:
            raise PlotError(f"{path}: {error}") from None
        name, colour = LOADS[match[1]]
        main = match[2] == "32" and match[3] == "1.2"
        curves.append((loop["frequency"], loop["mag"], loop["phase"], f"{name}, code 100000, 1.2 V" if main else None, colour))

    if loads == "0":
        wanted, words = ("ugf_mhz", "pm_deg"), "least unity gain {:.2f} MHz, least phase margin {:.1f} deg"
        title = "Follower loop with the board"
    else:
        wanted, words = ("ugf_sw_pad_open_mhz", "pm_open_deg"), "highest unity gain {:.1f} MHz (sw_pad open), least phase margin {:.1f} deg"
        title = "Follower loop without the board"
    note = words.format(*(figures[name] for name in wanted)) if all(name in figures for name in wanted) else ""
    draw_loops(curves, note, f"{title}, loop bench at tt, run of {run_date(files[0])}", out)


def draw_loops(curves, note, title, out):
    """Gain and phase of each curve, the labelled ones on top and the rest in grey."""
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for frequency, mag, phase, label, colour in curves:
        style = {"color": colour, "linewidth": 1.6, "zorder": 3} if label else {"color": "0.7", "linewidth": 0.8}
        gain_axis.semilogx(frequency, mag, label=label, **style)
        phase_axis.semilogx(frequency, phase, **style)
    gain_axis.plot([], [], color="0.7", linewidth=0.8, label="codes 000000, 111111; 0.5 and 1.8 V")

    gain_axis.axhline(0, color="black", linewidth=0.5)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.legend(fontsize=7, loc="lower left")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    if note:
        phase_axis.text(0.99, 0.9, note, transform=phase_axis.transAxes, ha="right", va="top", fontsize=7)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    gain_axis.set_title(title, fontsize=9)
    figure.tight_layout()
    save(figure, out)


def plot_noise(folder, out):
    files = sorted(Path(folder).glob("noise_spectrum.txt"))
    if not files:
        raise PlotError(f"no noise_spectrum.txt in {folder}")
    figure, axis = plt.subplots(figsize=SIZE)

    # Convert powers to densities, since the bench sets sqrnoise
    for path in files:
        table = read_wrdata(path)
        frequency = column(table, "frequency", path)
        power = column(table, "inoise_spectrum", path)
        if any(value < 0 for value in power):
            raise PlotError(f"{path}: negative noise power")
        axis.loglog(frequency, [math.sqrt(value) * 1e9 for value in power], linewidth=0.9,
                    label="code 100000, 1.2 V in")

    axis.axvline(100e3, color="black", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Input-referred noise (.noise estimate), noise bench at tt, run of {run_date(files[0])}",
                   fontsize=9)
    figure.tight_layout()
    save(figure, out)


def plot_trim(folder, out):
    groups = {}

    # Collect the signed offsets of each sample
    for path in sorted(Path(folder).glob("*_sample_*/post.log")):
        match = re.fullmatch(r"(\w+?)_temp_27_vdd_([\d.]+)_sample_(\d+)", path.parent.name)
        if not match:
            raise PlotError(f"unexpected trim run folder {path.parent.name}")
        figures = read_figures(path)
        for name in ("offset_untrimmed_mv", "offset_trimmed_signed_mv"):
            if name not in figures:
                raise PlotError(f"{path} has no {name}")
        key = f"{match[1]} {match[2]} V"
        groups.setdefault(key, []).append(
            (int(match[3]), figures["offset_untrimmed_mv"], figures["offset_trimmed_signed_mv"]))
    if not groups:
        raise PlotError(f"no trim samples under {folder}")

    figure, (before, after) = plt.subplots(1, 2, sharex=True, figsize=SIZE)
    for key, samples in groups.items():
        samples.sort()
        numbers = [sample[0] for sample in samples]
        before.plot(numbers, [sample[1] for sample in samples], "o", markersize=3, label=key)
        after.plot(numbers, [sample[2] for sample in samples], "o", markersize=3, label=key)

    after.axhline(1.0, color="tab:red", linewidth=0.8)
    after.axhline(-1.0, color="tab:red", linewidth=0.8)
    after.set_ylim(-1.2, 1.2)
    before.set_title("untrimmed (code 100000)", fontsize=8)
    after.set_title("trimmed, limit 1 mV", fontsize=8)
    before.set_ylabel("offset (mV)")
    for axis in (before, after):
        axis.set_xlabel("mismatch sample")
        axis.grid(True, linewidth=0.3)
    before.legend(fontsize=6, loc="best")
    first = next(iter(Path(folder).glob("*_sample_*/post.log")))
    figure.suptitle(f"Offsets at 27 C, trim bench, {sum(map(len, groups.values()))} runs, "
                    f"run of {run_date(first)}", fontsize=9)
    figure.tight_layout()
    save(figure, out)


def plot_step(curves, title, out, window=None):
    """Pad voltage against time for one or more wrdata files of the same step."""
    figure, axis = plt.subplots(figsize=SIZE)
    for index, (label, path) in enumerate(curves):
        table = read_wrdata(path)
        time = [value * 1e6 for value in column(table, "time", path)]
        if index == 0:
            axis.plot(time, column(table, "v(src)", path), color="0.6", linewidth=0.8, label="source")
        axis.plot(time, column(table, "v(pad)", path), linewidth=1.1, label=label)
    if window:
        axis.set_xlim(*window)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="center right")
    axis.set_title(f"{title}, run of {run_date(curves[0][1])}", fontsize=9)
    figure.tight_layout()
    save(figure, out)


def plot_model(pattern, out):
    folders = [Path(name) for name in sorted(glob.glob(pattern))]
    if not folders:
        raise PlotError(f"no model run at {pattern}; the model bench is not built yet")
    folder = max(folders, key=lambda path: path.stat().st_mtime)
    plot_step([("pad, transistors", folder / "settle_transistor.txt"), ("pad, model", folder / "settle_model.txt")],
              f"Rising step, model against transistors, model bench at {folder.name}", out, window=(0.9, 1.8))


def main(argv=None):
    plots = {
        "loop": lambda args: plot_loop(args.loop, args.out / "loop_gain.png", "0"),
        "loop_open": lambda args: plot_loop(args.loop, args.out / "loop_gain_open.png", "12"),
        "noise": lambda args: plot_noise(args.noise, args.out / "noise_spectrum.png"),
        "trim": lambda args: plot_trim(args.signoff / "trim", args.out / "trim_offsets.png"),
        "model": lambda args: plot_model(args.model, args.out / "model_step.png"),
    }
    parser = argparse.ArgumentParser(description="Make the datasheet's plots from the runs in build/.")
    parser.add_argument("plots", nargs="*", choices=[[]] + list(plots), default=[])
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--loop", type=Path, default=LOOP, help="run folder of the loop bench at tt")
    parser.add_argument("--noise", type=Path, default=NOISE, help="run folder of the noise bench at tt")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF, help="spec folder of a signoff run")
    parser.add_argument("--model", default=MODEL_RUNS, help="pattern of the model bench's tt run folders")
    args = parser.parse_args(argv)

    failed = []
    for name in args.plots or list(plots):
        print(f"plot {name}")
        try:
            plots[name](args)
        except (PlotError, OSError) as error:
            print(f"plot {name} not made: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"{len(failed)} plots not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
