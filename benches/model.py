"""The model bench: block simulations at the corner, then the model on their parameters.

Run by signoff as a command bench: python3 benches/model.py
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402
import magvoc_model as magvoc  # noqa: E402
import restart  # noqa: E402
import sampler_load  # noqa: E402

DECKS = ROOT / "benches" / "model"
FAILED = re.compile(r"^\s*error|too small|aborted|failed!", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.+?)\s*$")
ISC = 10e-6
C_CELL = 1e-6
CELL_SLOPE = 8
# the hold is 40 pF of cap_cmim, scaled by the corner's capacitor setting
PRESET = 0.5e-3
C_HOLD = {"typ": 40e-12, "wcs": 44e-12, "bcs": 36e-12}


class SimulationError(RuntimeError):
    pass


def parse_figures(text):
    """Every 'name = value ...' line of a run's output, as name -> list of float lists."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            values = [float(word) for word in match.group(2).split()]
        except ValueError:
            continue
        if values and all(math.isfinite(value) for value in values):
            found.setdefault(match.group(1), []).append(values)
    return found


def one(found, name, deck):
    if name not in found or len(found[name]) != 1 or len(found[name][0]) != 1:
        raise SimulationError(f"{deck}: no single value of {name}")
    return found[name][0][0]


def simulate(folder, name, body, params):
    """Runs one block deck with the corner's header and netlist, and returns its figures."""
    lines = [f"* model block {name}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".param {key} = {float(value)!r}" for key, value in params.items()]
    lines += [line for line in body.splitlines()[1:] if not line.lower().startswith(".include")]
    lines.append(".end")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}); see {deck.with_suffix('.log')}")
    return parse_figures(done.stdout)


def controller_load(folder, voc, vsto):
    """The whole controller's draw from the cell node at V_OC and at 0.7 V_OC, clock held.

    Its operating point does not converge under PSP 103, so this runs in restarted segments
    from zero with the cell capacitor charged, as the V_M,ref bench does, and VH is set at the
    first restart.
    """
    settings = restart.Settings(
        tstop=10e-3,
        options="method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18",
        rescue_options="method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-18",
        fixture="benches/model/load_fixture.spice",
        fixture_cells="benches/model/load_cells.spice",
        params={"vsto": vsto},
        driven=frozenset({"v(target)", "v(vstore)", "v(vrefsource)", "v(phase)"}),
        edges=(PRESET,),
        initial_ic={"v(cell)": sampler_load.START_RATIO * voc, "v(vsto)": vsto},
        adjust=sampler_load.held_preset(voc, folder / "load" / "magvoc_flat.spice"),
    )
    result = restart.run(folder / "load", settings, ["i(vload)"])
    if result.ended != "end":
        raise SimulationError(f"load: the run did not reach its end: {result.ended}")
    time, current = result.rows[:, 0], result.rows[:, 1]
    return (figures.mean(time, current, 5e-3, 6e-3), figures.mean(time, current, 9e-3, 10e-3))


def block_parameters(folder, voc, vsto, temp_c, cap):
    load_open, load_track = controller_load(folder, voc, vsto)

    found = simulate(folder, "sampler", (DECKS / "sampler.spice").read_text(), {"voc": voc})
    tap985 = one(found, "tap985", "sampler")
    share_gain = one(found, "share_gain", "sampler")
    injection_mv = one(found, "injection_mv", "sampler")

    # the hold-leakage bench itself, at the middle of the window
    found = simulate(folder, "leak", (ROOT / "benches/sampler_leak.spice").read_text(), {})
    leak = one(found, "leak_out_fa_1", "leak") * 1e-15

    found = simulate(folder, "pswitch", (DECKS / "pswitch.spice").read_text(),
                     {"voc": voc, "vsto": vsto})
    points = found.get("sw2_point", [])
    if len(points) != 8 or any(len(point) != 2 for point in points):
        raise SimulationError("pswitch: eight SW2 points expected")
    sw2_cell = tuple(point[0] for point in points)
    sw2_current = tuple(point[1] * 1e-6 for point in points)

    partial = magvoc.Parameters(
        voc=voc, isc=ISC, c_cell=C_CELL, slope=CELL_SLOPE, load_track=load_track,
        load_open=load_open, tap985=tap985, share_gain=share_gain, c_hold=C_HOLD[cap],
        leak=leak, tap970=0.97, low_offset=0.0, low_delay=0.0, high_offset=0.0, high_delay=0.0,
        sw2_cell=sw2_cell, sw2_current=sw2_current, vsto=vsto, temp_c=temp_c)
    cell = magvoc.Model(partial)

    # the window's ramps at the rates the cell moves with there
    low, high = 0.69 * voc, 0.71 * voc
    fall_rate = (cell.sw2(low) + cell.load(low) - cell.cell_current(low)) / C_CELL
    rise_rate = (cell.cell_current(high) - cell.load(high)) / C_CELL
    trips = []
    for case in range(4):
        found = simulate(folder, f"window{case}", (DECKS / "window.spice").read_text(),
                         {"voc": voc, "case": case, "fall_rate": fall_rate,
                          "rise_rate": rise_rate})
        trips.append(one(found, "trip_v", f"window{case}"))
        tap970 = one(found, "tap970", f"window{case}")
    vh = magvoc.SHARE_RATIO * voc
    fast_low, slow_low, fast_high, slow_high = trips

    values = dict(partial.__dict__)
    values.update(
        tap970=tap970,
        low_offset=slow_low - vh,
        low_delay=(slow_low - fast_low) / fall_rate,
        high_offset=tap970 * slow_high - vh,
        high_delay=(fast_high - slow_high) / rise_rate,
    )
    extra = {"injection_mv": injection_mv, "fall_rate_v_per_ms": fall_rate * 1e-3,
             "rise_rate_v_per_ms": rise_rate * 1e-3}
    return magvoc.Parameters(**values), extra


def main(argv):
    if len(argv) != 1:
        print("usage: model.py", file=sys.stderr)
        return 2
    voc = float(os.environ["SIGNOFF_VDD"])
    vsto = float(os.environ["SIGNOFF_VSTO"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    cap = os.environ.get("SIGNOFF_CAP", "typ")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    restart.spiceinit(folder, debug=False)

    try:
        parameters, extra = block_parameters(folder, voc, vsto, temp_c, cap)
    except (SimulationError, magvoc.ParameterError, figures.FigureError, RuntimeError,
            OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (folder / "parameters.json").write_text(json.dumps(parameters.__dict__, indent=1))

    p = parameters
    block_figures = [
        ("load_open_na", p.load_open * 1e9), ("load_track_na", p.load_track * 1e9),
        ("tap985", p.tap985), ("share_gain", p.share_gain),
        ("injection_mv", extra["injection_mv"]), ("leak_fa", p.leak * 1e15),
        ("low_offset_mv", p.low_offset * 1e3), ("low_delay_us", p.low_delay * 1e6),
        ("high_offset_mv", p.high_offset * 1e3), ("high_delay_us", p.high_delay * 1e6),
        ("sw2_track_ua", float(magvoc.Model(p).sw2(magvoc.TARGET_RATIO * voc)) * 1e6),
        ("fall_rate_v_per_ms", extra["fall_rate_v_per_ms"]),
        ("rise_rate_v_per_ms", extra["rise_rate_v_per_ms"]),
    ]
    for name, value in block_figures:
        print(f"{name} = {value:.6g}")

    error_pct, samples = magvoc.cell_error_pct(magvoc.Model(p, seed))
    print(f"vcell_err_pct = {error_pct:.6g}")
    for _, held in samples:
        print(f"vh_err_pct = {100 * (held / (magvoc.SHARE_RATIO * voc) - 1):.6g}")
    print(f"track_eff_pct = {magvoc.tracking_efficiency_pct(magvoc.Model(p, seed)):.6g}")

    print(f"cpu_min = {figures.command_cpu_min():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
