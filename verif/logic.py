#!/usr/bin/env python3
"""Runs the sequencer's testbench on the RTL and the synthesised netlist, and its reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VERIF = ROOT / "verif"
RTL = ROOT / "rtl" / "sequencer.sv"
NETLIST = ROOT / "build" / "rtl" / "sequencer.v"


class RunError(Exception):
    pass


def cell_models():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise RunError(f"no cell model {model}")
    return models


def figures(text, names):
    """Each named figure exactly once, as 'name = integer', from a simulation's output."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (-?\d+)$", text, re.M)
        if len(found) != 1:
            raise RunError(f"'{name} = N' printed {len(found)} times")
        values[name] = int(found[0])
    return values


def simulate(work, name, sources, names):
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{name}.vvp"
    log = work / f"{name}.log"

    # the kit's models use specify forms that Icarus only skips, so its 'sorry' lines go to the log
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RunError(f"{name} did not compile, see {log}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    with log.open("a") as stream:
        stream.write(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith(("FAIL", "unknown")):
            print(f"{name}: {line}", file=sys.stderr)
    if run.returncode != 0:
        raise RunError(f"{name} stopped with {run.returncode}, see {log}")
    return figures(run.stdout, names)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="simulation folder (default $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args()

    if args.work is None:
        base = os.environ.get("SIGNOFF_DIR")
        args.work = Path(base) / "logic" if base else ROOT / "build" / "logic"

    try:
        if not NETLIST.is_file():
            raise RunError(f"no netlist {NETLIST}; run make rtl")
        if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
            raise RunError(f"{NETLIST} is older than {RTL}; run make rtl")
        cells = cell_models()

        bench = [VERIF / "sequencer_model.sv", VERIF / "sequencer_tb.sv"]
        names = ["failures", "checks"]
        rtl = simulate(args.work, "rtl", [*bench, RTL], names)
        gates = simulate(args.work, "gates", [*bench, NETLIST, *cells], names)
        reset = simulate(args.work, "reset", [VERIF / "reset_tb.sv", NETLIST, *cells],
                         ["reset_samples", "reset_unknowns"])
        if reset["reset_samples"] <= 0:
            raise RunError("the reset test sampled nothing")
    except RunError as error:
        raise SystemExit(f"logic.py: {error}")

    print(f"rtl_failures = {rtl['failures']}")
    print(f"gate_failures = {gates['failures']}")
    print(f"failures = {rtl['failures'] + gates['failures']}")
    print(f"checks = {rtl['checks'] + gates['checks']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")


if __name__ == "__main__":
    main()
