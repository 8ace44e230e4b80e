"""Reading ngspice logs."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    """A log that lacks what a measurement needs."""


def values(text, name):
    """Every number printed as 'name = number', in order."""
    found = []
    for match in re.finditer(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text):
        try:
            value = float(match[1])
        except ValueError:
            raise MeasureError(f"{name} has no number: {match[1]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {match[1]}")
        found.append(value)
    return found


def once(text, names):
    """The number printed under each name, which must be printed exactly once."""
    found = {}
    for name in names:
        printed = values(text, name)
        if len(printed) != 1:
            raise MeasureError(f"{name} is printed {len(printed)} times")
        found[name] = printed[0]
    return found


def run_log():
    """The text of the bench's log in the run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = Path(folder, "run.log")
    if not path.is_file():
        raise MeasureError(f"no log at {path}")
    return path.read_text(errors="replace")


def main(measure):
    """Print a measurement's figures, or fail with its reason."""
    try:
        figures = measure(run_log())
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def command(run, name):
    """Print a command bench's figures, or fail with its reason."""
    try:
        figures = run()
    except (MeasureError, KeyError, OSError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


def ngspice(folder, name, body, keep=()):
    """Run a deck of the corner's header, its cells and a bench body in folder; return the log."""
    deck = Path(folder, f"{name}.sp")
    lines = [f"* PUMOB {name} run", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}", *body, ".end", ""]
    deck.write_text("\n".join(lines))
    print(f"running {deck}", file=sys.stderr, flush=True)

    # Line buffering keeps ngspice's own messages out of the middle of a printed number.
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    Path(folder, f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see {Path(folder, name + '.log')}")
    for file in keep:
        if not Path(folder, file).is_file():
            raise MeasureError(f"{deck.name} wrote no {file}")
    return done.stdout


def table(name):
    """Columns of a file that the deck wrote with wrdata, wr_singlescale and wr_vecnames set."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = Path(folder, name)
    if not path.is_file():
        raise MeasureError(f"no table at {path}")
    return read_table(path.read_text(errors="replace"))


def read_table(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError("the table has fewer than two rows")
    names = lines[0]
    if any(re.fullmatch(NUMBER, name) for name in names):
        raise MeasureError("the table has no vector names in its first line")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"row {number} has {len(words)} values for {len(names)} columns")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"row {number} is not numeric") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"row {number} holds a value that is not finite")
        for name, value in zip(names, row):
            columns[name].append(value)
    return columns
