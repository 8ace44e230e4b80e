"""Trim logic through the OpenROAD flow, as a command bench."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .logs import NUMBER, MeasureError, command

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "pumob_ctrl.mk"
SDC = ROOT / "flow" / "pumob_ctrl.sdc"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "pumob_ctrl"
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

# Each corner is timed in its own run with only its own Liberty loaded. The database goes in
# first, because OpenSTA's fanout count crashed when the Liberty was read ahead of it.
DECK = """\
# Load one corner
read_db $::env(PUMOB_ODB)
read_liberty $::env(PUMOB_LIB)
read_sdc $::env(PUMOB_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early $::env(PUMOB_DERATE_EARLY)
set_timing_derate -late $::env(PUMOB_DERATE_LATE)
read_spef $::env(PUMOB_SPEF)
report_parasitic_annotation

# Report slack
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Count design rule misses
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"

# Check antennas
check_antennas

# Count nets with pins but no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[$net getITermCount] + [$net getBTermCount] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted nets $unrouted"

# Count cells other than fill
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![[$inst getMaster] isFiller]} { incr cells }
}
puts "placed cells $cells"
report_design_area
"""

# Figures of a timing run
TIMING_LINES = {
    "setup_ns": rf"^worst slack max ({NUMBER})\s*$",
    "hold_ns": rf"^worst slack min ({NUMBER})\s*$",
    "max_slew": r"^max slew violations (\d+)\s*$",
    "max_capacitance": r"^max capacitance violations (\d+)\s*$",
    "max_fanout": r"^max fanout violations (\d+)\s*$",
    "antenna_nets": r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$",
    "unrouted": r"^unrouted nets (\d+)\s*$",
    "cells": r"^placed cells (\d+)\s*$",
    "area_um2": rf"^Design area ({NUMBER}) um\^2",
}


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def read_timing(text):
    """The figures of one corner's timing run, each printed exactly once."""
    found = {}
    for name, pattern in TIMING_LINES.items():
        matches = re.findall(pattern, text, re.MULTILINE)
        if len(matches) != 1:
            raise MeasureError(f"the timing report gives {name} {len(matches)} times")
        found[name] = float(matches[0])
    return found


def worst_slack(timing):
    """Worst of the setup and hold slack of one corner."""
    return min(timing["setup_ns"], timing["hold_ns"])


def count_drc(report, route_log):
    """Violations left by detailed routing, from its report and its log, which must agree."""
    in_report = len(re.findall(r"(?m)^\s*violation type:", report))
    if report.strip() and in_report == 0:
        raise MeasureError("the routing DRC report has text but no violation entries")
    totals = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not totals:
        raise MeasureError("the detailed routing log gives no violation count")
    in_log = int(totals[-1])
    if in_log != in_report:
        raise MeasureError(f"detailed routing logged {in_log} violations and reported {in_report}")
    return in_report


def count_violations(drc, corners):
    """Routing DRC, antenna and unrouted nets of the layout, and design rule misses at each corner."""
    slow = corners["slow"]
    total = drc + slow["antenna_nets"] + slow["unrouted"]
    for timing in corners.values():
        total += timing["max_slew"] + timing["max_capacitance"] + timing["max_fanout"]
    return int(total)


def read_text(path):
    if not path.is_file():
        raise MeasureError(f"no report at {path}")
    return path.read_text(errors="replace")


def run_flow(folder, environment):
    """Run the stock flow to the routed, filled and extracted design."""
    # Start from nothing, since the flow's own dependencies miss edits to the configuration
    for kind in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / kind / PLATFORM / DESIGN, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", str(Path(environment["FLOW_HOME"], "Makefile")),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"]
    log_path = folder / "flow.log"
    progress(f"running the flow, log in {log_path}")
    start = time.monotonic()

    # Echo each stage as the flow starts it
    with open(log_path, "w") as log:
        flow = subprocess.Popen(command, cwd=WORK, env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        for line in flow.stdout:
            log.write(line)
            stage = re.match(r"Running (\S+)\.tcl, stage (\S+)", line)
            if stage:
                progress(f"stage {stage[2]}")
        code = flow.wait()
    if code != 0:
        raise MeasureError(f"the flow exited with {code}; see {log_path}")
    progress(f"flow done in {time.monotonic() - start:.0f} s")


def time_corner(corner, folder, environment):
    """Time the routed design at one library corner."""
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    files = {
        "PUMOB_ODB": results / "6_final.odb",
        "PUMOB_SPEF": results / "6_final.spef",
        "PUMOB_SDC": SDC,
        "PUMOB_LIB": Path(environment["FLOW_HOME"], "platforms", PLATFORM, "lib", LIBRARIES[corner]),
    }
    for path in files.values():
        if not path.is_file():
            raise MeasureError(f"missing {path}")
    deck = folder / "flow_sta.tcl"
    deck.write_text(DECK)
    run_environment = dict(environment, PUMOB_DERATE_EARLY=str(DERATE_EARLY),
                           PUMOB_DERATE_LATE=str(DERATE_LATE), **{name: str(path) for name, path in files.items()})
    progress(f"timing the {corner} corner")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(deck)],
                          cwd=folder, env=run_environment, capture_output=True, text=True)
    log_path = folder / f"flow_sta_{corner}.log"
    log_path.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"timing at {corner} exited with {done.returncode}; see {log_path}")
    if re.search(r"(?m)^\[ERROR", done.stdout + done.stderr):
        raise MeasureError(f"timing at {corner} reported an error; see {log_path}")
    return read_timing(done.stdout)


def measure():
    folder = Path(os.environ.get("SIGNOFF_DIR") or WORK).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("FLOW_HOME"):
        raise MeasureError("FLOW_HOME is not set")

    # Keep Yosys's abc from stalling
    environment = dict(os.environ, TMPDIR="/tmp")
    if os.environ.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"

    run_flow(folder, environment)

    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    progress("reading the routing DRC report")
    drc = count_drc(read_text(reports / "5_route_drc.rpt"), read_text(logs / "5_2_route.log"))

    corners = {corner: time_corner(corner, folder, environment) for corner in LIBRARIES}

    # Counted: routing DRC, antenna nets, unrouted nets, and max slew, capacitance and fanout
    # misses at both corners. KLayout's DRC and LVS are signoff's, not counted here.
    figures = {
        "slack_slow_ns": worst_slack(corners["slow"]),
        "slack_fast_ns": worst_slack(corners["fast"]),
        "violations": count_violations(drc, corners),
    }
    for corner, timing in corners.items():
        figures[f"setup_{corner}_ns"] = timing["setup_ns"]
        figures[f"hold_{corner}_ns"] = timing["hold_ns"]
    figures["route_drc"] = drc
    figures["antenna_nets"] = corners["slow"]["antenna_nets"]
    figures["cells"] = corners["slow"]["cells"]
    figures["area_um2"] = corners["slow"]["area_um2"]
    return figures


def main():
    command(measure, "flow")


if __name__ == "__main__":
    main()
