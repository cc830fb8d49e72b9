#!/usr/bin/env python3
"""The datasheet's curves, drawn from the runs of one `signoff run` into doc/*.png."""

import argparse
import re
import sys
from dataclasses import replace
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import magvoc_model as magvoc  # noqa: E402

POINT = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)*?)(?:_vdd_(?P<vdd>[0-9.]+))?"
                   r"(?:_sample_(?P<sample>[0-9]+))?$")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (5.0, 3.2)


class RunError(RuntimeError):
    pass


def printed(folder):
    """Figures that a run printed, name -> list of values, from its command or deck log."""
    found = {}
    for log in ("command.log", "run.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def points(spec, bench):
    """Every run of a bench: corner, V_OC, sample (or None), its folder."""
    folder = spec / bench
    if not folder.is_dir():
        raise RunError(f"no runs of bench {bench} under {spec}")
    runs = []
    for run in sorted(folder.iterdir()):
        match = POINT.match(run.name)
        if match and run.is_dir():
            vdd = float(match["vdd"]) if match["vdd"] else float("nan")
            runs.append((match["corner"], vdd, match["sample"], run))
    if not runs:
        raise RunError(f"bench {bench}: no run folders under {folder}")
    return runs


def figure_values(spec, bench, name):
    """(corner, V_OC, sample, value) for every value of name that the bench's runs printed."""
    values = []
    for corner, vdd, sample, run in points(spec, bench):
        for value in printed(run).get(name, []):
            values.append((corner, vdd, sample, value))
    if not values:
        raise RunError(f"bench {bench}: no run printed {name}")
    return values


def save(fig, path, source):
    fig.text(0.01, 0.01, source, fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=110)
    plt.close(fig)
    print(f"wrote {path}")


def cell_voltage(spec, out, label):
    run = spec / "system" / "tt_vdd_1.1"
    wave_file = run / "wave.npz"
    if not wave_file.exists():
        raise RunError(f"{wave_file} is missing")
    wave = np.load(wave_file)
    names = list(wave["names"])
    rows = wave["rows"]
    time = rows[:, 0]
    vcell = rows[:, names.index("v(vcell)")]
    vh = rows[:, names.index("v(xdut.vh)")]
    p1 = rows[:, names.index("v(xdut.p1)")]
    vdd = rows[:, names.index("v(vdd)")]
    # P1 means nothing until the supply can hold a logic level
    high = (p1 > 0.5 * vdd).astype(int)
    falls = time[1:][(np.diff(high) < 0) & (vdd[1:] > 0.5)]
    if falls.size == 0:
        raise RunError(f"{wave_file}: no sample")
    start, end = falls[0] - 20e-3, falls[0] + 0.66

    fig, axis = plt.subplots(figsize=SIZE)
    kept = (time >= start) & (time <= end)
    axis.plot(1e3 * (time[kept] - falls[0]), vcell[kept], lw=0.6, label="cell, transistors")
    axis.plot(1e3 * (time[kept] - falls[0]), vh[kept], lw=0.8, label="VH, transistors")

    parameters = spec / "model" / "tt_vdd_1.1" / "model" / "parameters.json"
    if parameters.exists():
        model = magvoc.Model(magvoc.Parameters.load(parameters))
        m_time, m_volts, _, samples = model.run(2, 16)
        shift = samples[0][0]
        kept = (m_time >= shift - 20e-3) & (m_time <= shift + 0.66)
        axis.plot(1e3 * (m_time[kept] - shift), m_volts[kept], lw=0.6, ls="--",
                  label="cell, model")
    axis.axhline(0.7 * 1.1, color="0.5", lw=0.5, ls=":")
    axis.set_xlabel("time from the first sample (ms)")
    axis.set_ylabel("V")
    axis.set_title("Cell voltage, divide-by-8, tt, V_OC 1.1 V", fontsize=9)
    axis.legend(fontsize=7)
    save(fig, out / "cell_voltage.png", label)


def scatter_by_corner(values, axis, offset=0.0):
    for corner in CORNERS:
        chosen = [(vdd, value, sample) for c, vdd, sample, value in values if c == corner]
        if not chosen:
            continue
        nominal = [(vdd, value) for vdd, value, sample in chosen if sample is None]
        spread = [(vdd, value) for vdd, value, sample in chosen if sample is not None]
        if spread:
            axis.scatter([vdd + offset for vdd, _ in spread], [v for _, v in spread], s=4,
                         color=COLOURS[corner], alpha=0.35)
        if nominal:
            axis.scatter([vdd + offset for vdd, _ in nominal], [v for _, v in nominal], s=22,
                         color=COLOURS[corner], marker="D", label=corner)


def vmref(spec, out, label):
    values = figure_values(spec, "sampler", "vmref_err_pct")
    fig, axis = plt.subplots(figsize=SIZE)
    scatter_by_corner(values, axis)
    for limit in (-1, 1):
        axis.axhline(limit, color="0.3", lw=0.6, ls="--")
    axis.set_xlabel("V_OC (V)")
    axis.set_ylabel("V_M,ref error (% of 0.6895 V_OC)")
    axis.set_title("Held V_M,ref, extracted sampler, real load", fontsize=9)
    axis.legend(fontsize=7)
    save(fig, out / "vmref.png", label)


def hold_droop(spec, out, label):
    fig, axis = plt.subplots(figsize=SIZE)
    for index, where in enumerate(("window middle", "window top", "undershoot"), start=1):
        values = figure_values(spec, "sampler_leak", f"leak_out_fa_{index}")
        for corner, vdd, _, value in values:
            # droop over one 2.56 s period on 40 pF
            droop = 1e3 * value * 1e-15 * 2.56 / 40e-12
            axis.scatter(index + (vdd - 1.1), droop, color=COLOURS[corner], s=14,
                         label=corner if index == 1 and vdd == 0.9 else None)
    axis.axhline(10, color="0.3", lw=0.6, ls="--")
    axis.axhline(-10, color="0.3", lw=0.6, ls="--")
    axis.set_xticks([1, 2, 3], ["window middle", "window top", "undershoot"], fontsize=7)
    axis.set_ylabel("VH droop over 2.56 s (mV)")
    axis.set_title("Hold droop from the hold leakage, extracted sampler", fontsize=9)
    axis.legend(fontsize=7)
    save(fig, out / "hold_droop.png", label)


def detector(spec, out, label):
    fig, axis = plt.subplots(figsize=SIZE)
    for name, marker in (("rise_v", "^"), ("fall_v", "v")):
        values = figure_values(spec, "detector", name)
        for position, corner in enumerate(CORNERS):
            chosen = [value for c, _, _, value in values if c == corner]
            axis.scatter(np.full(len(chosen), position) + (0.1 if name == "fall_v" else -0.1),
                         chosen, marker=marker, s=10, color=COLOURS[corner], alpha=0.6)
    for level in (0.56, 0.64):
        axis.axhline(level, color="0.3", lw=0.6, ls="--")
    axis.axhline(0.575, color="0.5", lw=0.6, ls=":")
    axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7)
    axis.set_ylabel("cell voltage (V)")
    axis.set_title("Detector trips, rising (^) and falling (v), with mismatch", fontsize=9)
    save(fig, out / "detector.png", label)


def model_parameters(run):
    path = run / "model" / "parameters.json"
    if not path.exists():
        raise RunError(f"{path} is missing")
    return magvoc.Parameters.load(path)


def efficiency(spec, out, label):
    """The bench's figures for the bench cell, and the model rerun on each run's parameters
    with a softer cell whose maximum power point sits at 0.70 V_OC."""
    values = figure_values(spec, "model", "track_eff_pct")
    softer = magvoc.slope_for_mpp(magvoc.TARGET_RATIO)
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        chosen = sorted((vdd, value) for c, vdd, _, value in values if c == corner)
        if chosen:
            axis.plot(*zip(*chosen), marker="o", ms=3, color=COLOURS[corner], label=corner)
        soft = []
        for c, vdd, sample, run in points(spec, "model"):
            if c == corner and sample is None:
                parameters = replace(model_parameters(run), slope=softer)
                soft.append((vdd, magvoc.tracking_efficiency_pct(magvoc.Model(parameters))))
        if soft:
            axis.plot(*zip(*sorted(soft)), marker="s", ms=3, ls="--", color=COLOURS[corner],
                      label=f"{corner}, MPP at 0.70 V_OC")
    axis.axhline(98, color="0.3", lw=0.6, ls="--")
    axis.set_xlabel("V_OC (V)")
    axis.set_ylabel("tracking efficiency (%)")
    axis.set_title("Tracking efficiency, 128-clock periods, model", fontsize=9)
    axis.legend(fontsize=7)
    save(fig, out / "tracking_efficiency.png", label)


def photocurrent(spec, out, label):
    """The model at tt, V_OC 1.1 V, with less light: where five open-load clocks stop being
    enough for the cell to settle."""
    base = model_parameters(spec / "model" / "tt_vdd_1.1")
    currents = np.array([10, 7, 5, 4, 3, 2.5, 2, 1.5, 1.2, 1.0]) * 1e-6
    errors, samples = [], []
    for isc in currents:
        error, held = magvoc.cell_error_pct(magvoc.Model(replace(base, isc=float(isc))))
        errors.append(error)
        samples.append(100 * (held[-1][1] / (magvoc.SHARE_RATIO * base.voc) - 1))
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(1e6 * currents, errors, marker="o", ms=3, label="mean cell voltage")
    axis.plot(1e6 * currents, samples, marker="s", ms=3, label="last held V_M,ref")
    for limit in (-3, 3):
        axis.axhline(limit, color="0.3", lw=0.6, ls="--")
    axis.set_xlabel("cell short-circuit current (uA)")
    axis.set_ylabel("error (%)")
    axis.set_title("Less light, divide-by-8, tt, V_OC 1.1 V, model", fontsize=9)
    axis.legend(fontsize=7)
    save(fig, out / "photocurrent.png", label)
    for isc, error, sample in zip(currents, errors, samples):
        print(f"isc_ua = {1e6 * isc:.3g}: vcell_err_pct = {error:.3f}, vh_err_pct = {sample:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/magvoc/spec",
                        help="the spec folder of a signoff run")
    parser.add_argument("--label", required=True, help="the run the figures come from")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    spec, out = Path(args.runs), Path(args.out)
    failed = []
    for draw in (cell_voltage, vmref, hold_droop, detector, efficiency, photocurrent):
        try:
            draw(spec, out, args.label)
        except (RunError, OSError, KeyError, ValueError) as error:
            failed.append(f"{draw.__name__}: {error}")
    for line in failed:
        print(line, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
