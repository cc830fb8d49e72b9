#!/usr/bin/env python3
"""The sequencer's netlist through the kit's OpenROAD flow, printing routing violations and slack."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
NETLIST = ROOT / "build" / "rtl" / "sequencer.v"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORNERS = ("slow", "fast")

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

# Slack of the routed design with one corner loaded. With both loaded, OpenSTA gives a divided
# clock the slow corner's latency up to its divider at the fast corner too.
CORNER_TIMING = """\
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
log_cmd read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
puts "Corner check_setup"
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

# Each OpenROAD run and the whole flow are bounded, because OpenSTA hangs on a generated clock
# that it cannot trace to its source
OPENROAD_WRAPPER = """\
#!/bin/sh
exec timeout --foreground -k 10 {seconds} {openroad} "$@"
"""
OPENROAD_SECONDS = 300
FLOW_SECONDS = 900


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


def check_setup_clean(log, header):
    """No register without a clock and no generated clock cut off from its source."""
    if header not in log:
        raise ReportError(f"no {header} in the log")
    match = re.search(r"There (?:is|are) (\d+) unclocked register/latch pins?", log)
    if match:
        raise ReportError(f"{match.group(1)} register pins have no clock, so their paths are not timed")
    match = re.search(r"There (?:is|are) (\d+) generated clocks? not connected", log)
    if match:
        raise ReportError(f"{match.group(1)} generated clocks are not connected to their source")


def corner_slack(log, corner):
    """Worst setup and hold slack in ns from a timing run with only the named corner loaded."""
    read = re.findall(r"^read_liberty -corner (\S+) \S+$", log, re.M)
    if corner not in read:
        raise ReportError(f"the {corner} timing run did not read the {corner} corner")
    others = sorted(set(read) - {corner})
    if others:
        raise ReportError(f"the {corner} timing run also read {', '.join(others)}")
    if not re.search(r"^read_spef \S+$", log, re.M):
        raise ReportError(f"the {corner} timing run read no parasitics")
    check_setup_clean(log, "Corner check_setup")
    slack = []
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", log, re.M)
        if len(found) != 1:
            raise ReportError(f"'worst slack {kind}' printed {len(found)} times at {corner}")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"worst {kind} slack at {corner} is not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise ReportError(f"worst {kind} slack at {corner} is {found[0]}")
        slack.append(value)
    return tuple(slack)


def worst(slack):
    """Worst setup and worst hold slack over the corners, each from its own corner."""
    if not slack:
        raise ReportError("no corner was timed")
    return (min(setup for setup, hold in slack.values()), min(hold for setup, hold in slack.values()))


def check_clocked(log):
    """Every register must be clocked, or the slack leaves its paths out (floorplan check_setup)."""
    check_setup_clean(log, "Floorplan check_setup")


def bounded(command, log_path, seconds, what):
    """Runs a command in its own process group and ends the group when it overruns."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            return process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise SystemExit(f"flow.py: {what} did not end within {seconds} s, see {log_path}")


def flow_command(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("flow.py: FLOW_HOME is not set")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={work / 'config.mk'}", f"WORK_HOME={work}",
            f"OPENROAD_EXE={work / 'openroad'}"]


def run_flow(work, netlist, jobs):
    # a fresh folder every run, because the flow's make would keep stale stages
    if work.exists():
        if any(work.iterdir()) and not (work / "config.mk").is_file():
            raise SystemExit(f"flow.py: {work} holds something other than a flow run")
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "make_tracks.tcl").write_text(TRACKS)
    (work / "fastroute.tcl").write_text(FASTROUTE)
    (work / "corner_timing.tcl").write_text(CORNER_TIMING)
    openroad = shutil.which("openroad")
    if openroad is None:
        raise SystemExit("flow.py: no openroad on PATH")
    wrapper = work / "openroad"
    wrapper.write_text(OPENROAD_WRAPPER.format(seconds=OPENROAD_SECONDS, openroad=openroad))
    wrapper.chmod(0o755)
    (work / "config.mk").write_text(CONFIG.format(design=DESIGN, platform=PLATFORM, netlist=netlist,
                                                  sdc=ROOT / "scripts" / "flow.sdc", work=work))

    command = [*flow_command(work), f"NUM_CORES={jobs}", "finish"]
    code = bounded(command, work / "flow.log", FLOW_SECONDS, "the flow")
    if code != 0:
        raise SystemExit(f"flow.py: the flow failed ({code}), see {work / 'flow.log'}")

    for corner in CORNERS:
        log = work / f"timing_{corner}.log"
        command = [*flow_command(work), f"NUM_CORES={jobs}", f"CORNERS={corner}",
                   f"RUN_SCRIPT={work / 'corner_timing.tcl'}", f"RUN_LOG_NAME_STEM=timing_{corner}", "run"]
        code = bounded(command, log, OPENROAD_SECONDS + 30, f"the {corner} timing run")
        if code != 0:
            raise SystemExit(f"flow.py: the {corner} timing run failed ({code}), see {log}")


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
        violations = route_violations((logs / "5_2_route.json").read_text())
        slack = {corner: corner_slack((work / f"timing_{corner}.log").read_text(), corner)
                 for corner in CORNERS}
        setup, hold = worst(slack)
    except (OSError, ReportError) as error:
        raise SystemExit(f"flow.py: {error}")

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner][1]:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    if not args.reuse:
        print(f"wall_s = {wall:.1f}")
        print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
