"""Offset drift after a trim at 27 C, as a command bench."""

import os
from pathlib import Path

from .logs import MeasureError, command, ngspice, values

BENCH = "benches/drift.spice"
REFERENCE_C = 27.0


def drift(temperatures, offsets_mv):
    """Largest slope from the 27 C offset to either end of the range, in uV/C."""
    if len(temperatures) != len(offsets_mv) or REFERENCE_C not in temperatures or len(temperatures) < 2:
        raise MeasureError(f"offsets at {temperatures} do not include {REFERENCE_C:g} C and an end")
    reference = offsets_mv[temperatures.index(REFERENCE_C)]
    slopes = [abs(offset - reference) * 1e3 / abs(temp - REFERENCE_C)
              for temp, offset in zip(temperatures, offsets_mv) if temp != REFERENCE_C]
    return max(slopes)


def run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    return ngspice(folder, "drift", [f".include {Path(BENCH).resolve()}"])


def measure(text):
    codes = values(text, "drift_code")
    temperatures, offsets = values(text, "drift_temp"), values(text, "drift_offset_mv")
    if len(codes) != 1:
        raise MeasureError("the search printed no code")
    figures = {"drift_code": codes[0], "drift_uv_per_c": drift(temperatures, offsets)}
    for temp, offset in zip(temperatures, offsets):
        figures[f"offset_{temp:g}c_mv".replace("-", "m")] = offset
    return figures


def main():
    command(lambda: measure(run()), "drift")


if __name__ == "__main__":
    main()
