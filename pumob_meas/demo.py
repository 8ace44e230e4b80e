"""Channel tracking table of the function run at tt."""

import sys
import tomllib
from pathlib import Path

from .logs import MeasureError, once, read_table

CHANNELS = 4
LIMITS = Path("signoff/pumob.limits.toml")
ROW = "function_typical"


def limit_mv(limits_text):
    """The tracking limit of the typical function row, in mV."""
    rows = [row for row in tomllib.loads(limits_text).get("spec", []) if row.get("name") == ROW]
    if len(rows) != 1 or "max" not in rows[0] or rows[0].get("unit") != "mV":
        raise MeasureError(f"no {ROW} row with a limit in mV")
    return float(rows[0]["max"])


def channel_table(post_text, waveforms_text, limit):
    """Lines of the table: each channel's input, tracking error and the limit."""
    errors = once(post_text, [f"track_error_ch{channel}_mv" for channel in range(CHANNELS)])
    columns = read_table(waveforms_text)
    lines = [f"{'Channel':>7}  {'Input':>6}  {'Tracking error':>14}  {'Limit':>6}  Result"]
    for channel in range(CHANNELS):
        source = columns.get(f"v(src{channel})")
        if not source:
            raise MeasureError(f"no v(src{channel}) column in the function table")
        error = errors[f"track_error_ch{channel}_mv"]
        if error < 0:
            raise MeasureError(f"channel {channel} has a negative tracking error")
        result = "met" if error <= limit else "missed"
        lines.append(f"{channel:>7}  {source[-1]:>4.2f} V  {error:>11.3f} mV  {limit:>3g} mV  {result}")
    return lines


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m pumob_meas.demo RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(args[0], "spec", "function", "tt")
    try:
        post = folder / "post.log"
        waveforms = folder / "function.txt"
        for path in (post, waveforms):
            if not path.is_file():
                raise MeasureError(f"no {path}")
        lines = channel_table(post.read_text(), waveforms.read_text(), limit_mv(LIMITS.read_text()))
    except (MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"demo table: {error}", file=sys.stderr)
        return 1
    print()
    print("\n".join(lines))
    print(f"\nEvery figure of the run is in {post} and {Path(args[0], 'spec', 'table.md')}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
