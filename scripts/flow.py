#!/usr/bin/env python3
"""The sequencer's netlist through the kit's OpenROAD flow, printing routing violations and slack."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
NETLIST = ROOT / "build" / "rtl" / "sequencer.v"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"

# Floorplan: the power ring needs a core of 100 um or more
CONFIG = """\
export DESIGN_NAME = {design}
export PLATFORM = {platform}
export SYNTH_NETLIST_FILES = {netlist}
export SDC_FILE = {sdc}

export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.4

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = {work}/make_tracks.tcl
export FASTROUTE_TCL = {work}/fastroute.tcl
"""

# The platform's tracks miss the cells' grid; these follow it
TRACKS = """\
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""


class ReportError(Exception):
    pass


def metric(text, key):
    """One finite number from a stage's metrics (logs/.../STAGE.json)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"no {key} in the metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{key} is not a number: {value!r}")
    return float(value)


def route_violations(text):
    value = metric(text, "detailedroute__route__drc_errors")
    if value != int(value) or value < 0:
        raise ReportError(f"violation count {value} is not a count")
    return int(value)


def worst_slack(text):
    """Setup and hold worst slack in ns over every corner that the final report loaded."""
    return (metric(text, "finish__timing__setup__ws"), metric(text, "finish__timing__hold__ws"))


def check_corners(log):
    """The final report must have read both kit corners, or its slack is one corner's."""
    for corner in ("slow", "fast"):
        if not re.search(rf"^read_liberty -corner {corner} \S+$", log, re.M):
            raise ReportError(f"the final report did not read the {corner} corner")


def check_clocked(log):
    """Every register must be clocked, or the slack leaves its paths out (floorplan check_setup)."""
    if "Floorplan check_setup" not in log:
        raise ReportError("no check_setup in the floorplan log")
    match = re.search(r"There (?:is|are) (\d+) unclocked register/latch pins?", log)
    if match:
        raise ReportError(f"{match.group(1)} register pins have no clock, so their paths are not timed")


def run_flow(work, netlist, jobs):
    # a fresh folder every run, because the flow's make would keep stale stages
    if work.exists():
        if any(work.iterdir()) and not (work / "config.mk").is_file():
            raise SystemExit(f"flow.py: {work} holds something other than a flow run")
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "make_tracks.tcl").write_text(TRACKS)
    (work / "fastroute.tcl").write_text(FASTROUTE)
    config = work / "config.mk"
    config.write_text(CONFIG.format(design=DESIGN, platform=PLATFORM, netlist=netlist,
                                    sdc=ROOT / "scripts" / "flow.sdc", work=work))
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("flow.py: FLOW_HOME is not set")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
               f"NUM_CORES={jobs}", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"flow.py: the flow failed ({result.returncode}), see {work / 'flow.log'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="flow folder (default $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args()

    if args.work is None:
        base = os.environ.get("SIGNOFF_DIR")
        args.work = Path(base) / "flow" if base else ROOT / "build" / "flow"
    work = args.work.resolve()
    netlist = args.netlist.resolve()
    if not netlist.is_file():
        raise SystemExit(f"flow.py: no netlist {netlist}; run make rtl")
    if netlist == NETLIST and netlist.stat().st_mtime < RTL.stat().st_mtime:
        raise SystemExit(f"flow.py: {netlist} is older than {RTL}; run make rtl")

    start = time.time()
    if not args.reuse:
        run_flow(work, netlist, args.jobs)
    wall = time.time() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    try:
        check_clocked((logs / "2_1_floorplan.log").read_text())
        check_corners((logs / "6_report.log").read_text())
        setup, hold = worst_slack((logs / "6_report.json").read_text())
        violations = route_violations((logs / "5_2_route.json").read_text())
    except (OSError, ReportError) as error:
        raise SystemExit(f"flow.py: {error}")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    if not args.reuse:
        print(f"wall_s = {wall:.1f}")
        print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
