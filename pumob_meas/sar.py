"""Trim search and reset testbenches in Icarus."""

import os
import subprocess
import sys
from pathlib import Path

from . import model
from .logs import MeasureError, command, once

BENCHES = {
    "bench": ("sar_tb", ["benches/sar_tb.sv", "rtl/pumob_ctrl.sv", "model/pumob.sv"], ["failures", "checks"]),
    "reset": ("sar_reset_tb", ["benches/sar_reset_tb.sv", "rtl/pumob_ctrl.sv"], ["unknown_outputs"]),
}


def counts(text, names):
    """Each count printed once as 'name = N', checked for sense."""
    found = once(text, names)
    for name, value in found.items():
        if value < 0 or value != int(value):
            raise MeasureError(f"{name} is not a count: {value:g}")
        found[name] = int(value)
    if "checks" in found:
        if found["checks"] == 0:
            raise MeasureError("the bench made no checks")
        if found["failures"] > found["checks"]:
            raise MeasureError(f"{found['failures']} failures in {found['checks']} checks")
    return found


def tail(text, lines=10):
    return "\n".join(text.strip().splitlines()[-lines:])


def simulate(kind, root, folder, include=None):
    """Compile and run one bench, and return its log; include holds the model's parameter header."""
    top, sources, _ = BENCHES[kind]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    paths = [str(Path(root, source)) for source in sources]
    image = folder / f"{top}.vvp"
    headers = ["-I", str(Path(include).resolve())] if include else []

    # compile
    print(f"compiling {top}", file=sys.stderr)
    built = subprocess.run(["iverilog", "-g2012", "-Wall", *headers, "-s", top, "-o", str(image), *paths],
                           capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise MeasureError(f"iverilog exited with {built.returncode}:\n{tail(built.stdout + built.stderr)}")

    # run
    # -n turns a $stop into an end, so that vvp never waits at its prompt.
    print(f"running {top}", file=sys.stderr)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    log = folder / f"{top}.log"
    log.write_text(done.stdout + done.stderr)
    print(f"log in {log}", file=sys.stderr)
    if done.returncode != 0:
        raise MeasureError(f"vvp exited with {done.returncode}:\n{tail(done.stdout + done.stderr)}")
    return done.stdout


def search_bench(folder):
    """Block runs at the command's corner, then the testbench around the model they parameterise."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    found = model.block_parameters(folder, float(os.environ["SIGNOFF_VDD"]))
    model.write_header(folder, found)
    figures = counts(simulate("bench", Path.cwd(), folder, include=folder), BENCHES["bench"][2])
    return {**figures, **{f"param_{name.lower()}": value for name, value in found.items()}}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: python3 -m pumob_meas.sar {'|'.join(BENCHES)}", file=sys.stderr)
        sys.exit(2)
    kind = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/sar")
    if kind == "bench":
        command(lambda: search_bench(folder), "sar bench")
    else:
        command(lambda: counts(simulate(kind, Path.cwd(), folder), BENCHES[kind][2]), f"sar {kind}")


if __name__ == "__main__":
    main()
