"""Sampler on the real controller: V_M,ref taken from a settling cell loaded by every block.

Run by signoff as a command bench: python3 benches/sampler_load.py
"""

import os
import sys
import time as wallclock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import figures  # noqa: E402
import restart  # noqa: E402

# the timed levels of sampler_load_fixture.spice
CLOCK = 20e-3
GAP = 3e-6
EDGE = 1e-6
P1_RISE = 4 * CLOCK
P1_FALL = 5 * CLOCK
P2_FALL = P1_RISE - GAP - EDGE
P2_RISE = P1_FALL + GAP

SHARE_RATIO = 0.6895
SHARE_PLATE = 0.3
START_RATIO = 0.68
PRESET = 0.5e-3
ISC = 10e-6
CELL_SLOPE = 8
SETTLED = 1e-3
SAMPLE_LEAD = 10e-6
LOAD_FROM = 2e-3
LOAD_TO = 0.1e-3
HOLD_FROM = 2e-3
HOLD_SPAN = 17e-3
HOLD_MARGIN = 20e-6
RUN_TAIL = 1e-3

# VH, the share plate and the middle of S2, which P2 holds closed at the start
HELD_NODES = ("xdut.vh", "xdut.xsampler.plate3", "xdut.xsampler.mid2")
HELD_PLATES = 10

# Storage level against V_OC: the cell tracks 0.6 V above the storage at V_OC 1.3 V and only
# 30 mV above it at 0.9 V, where SW2 runs in its low-drop mode.
STORAGE = ((0.9, 0.6), (1.3, 0.3))

KEEP = {
    "vdd": "v(vdd)",
    "tap": "v(xdut.t985)",
    "vh": "v(xdut.vh)",
    "plate": "v(xdut.xsampler.plate3)",
    "p1": "v(xdut.p1)",
    "p2": "v(xdut.p2)",
    "q": "v(xdut.q)",
    "load": "i(vload)",
    "mc_held": "v(xdut.mc_held)",
}

SEQUENCER_NETLIST = "build/rtl/sequencer.spice"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# the sequencer's outputs, which the held copy keeps to itself
SEQUENCER_OUTPUTS = ("MC", "P1", "P2", "RUN", "ON")


def storage_level(voc):
    levels, storages = zip(*STORAGE)
    return float(np.interp(voc, levels, storages))


def timed_top(path, top="spice/magvoc.spice"):
    """The top level with its sequencer held in the MC state and the sample timed by kit cells.

    Clocking the synthesised sequencer into a sample of a normal period takes its reset release
    and a whole first period, some 23 clocks of the whole circuit, and 22 clocks of a faster
    clock cost some 6 CPU-min. What the open cell sees of the sequencer is its leakage, so the
    real cells stay on the cell with CLK and DIV8 low and with VD and Q from the blocks. With no
    clock edge after VD rises, the counter stays in reset through the synchroniser and holds MC,
    as at the start of a first period. Their outputs load only their own nets, and the stand-in
    in sampler_load_cells.spice times P1, P2 and MC for the blocks.
    """
    lines = (restart.ROOT / top).read_text().splitlines()
    found = [index for index, line in enumerate(lines)
             if line.split()[:1] == ["xseq"] and line.split()[-1] == "sequencer"]
    if len(found) != 1:
        raise figures.FigureError(f"{len(found)} sequencer instances in {top}, one expected")
    fields = lines[found[0]].split()
    if len(fields) != 13:
        raise figures.FigureError(f"sequencer instance with {len(fields) - 2} pins, 11 expected")
    held = fields[:5] + [f"{name}_HELD" for name in SEQUENCER_OUTPUTS] + fields[10:]
    lines[found[0]:found[0] + 1] = [
        " ".join(held),
        " ".join(["xtiming"] + fields[1:12] + ["sequencer_timing"]),
    ]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def completed_netlist(path, netlist, top="spice/magvoc.spice"):
    """signoff's netlist, with the schematics of the blocks that it leaves out.

    signoff/sampler.toml lists the drawn sampler alone, so its netlist holds no other block. The
    bench then takes the top level's blocks from spice/, the sequencer from build/rtl/ and the
    kit's standard cells, as the first sampler deck took the window string.
    """
    text = Path(netlist).read_text()
    defined = {line.split()[1].lower() for line in text.splitlines()
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    includes = [Path(netlist).resolve()]
    for line in (restart.ROOT / top).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            block = Path(fields[1]).stem
            if block.lower() not in defined:
                includes.append(restart.ROOT / "spice" / fields[1])
    if "sequencer" not in defined:
        includes.append(restart.ROOT / SEQUENCER_NETLIST)
        includes.append(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS)
    missing = [str(include) for include in includes if not include.exists()]
    if missing:
        raise figures.FigureError(f"no netlist {', '.join(missing)}")
    path = Path(path)
    path.write_text("".join(f".include {include}\n" for include in includes))
    return path


def held_plates(lines):
    """Inner plate nodes of the kit capacitors on the held nodes, from the flat netlist.

    The kit's cap_cmim puts 55 mohm (r1) ahead of its plate (c1). Under uic a plate without an
    .ic starts at zero and empties the node it hangs on, so each one takes its node's value.
    """
    outer = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 3 and fields[0].lower().startswith("r.") and fields[0].endswith(".r1"):
            outer[fields[0][2:-3]] = (fields[1], fields[2])
    plates = []
    for line in lines:
        fields = line.split()
        if len(fields) >= 3 and fields[0].lower().startswith("c.") and fields[0].endswith(".c1"):
            pins = outer.get(fields[0][2:-3])
            if pins is not None and pins[1] == fields[1] and pins[0] in HELD_NODES:
                plates.append(fields[1])
    return plates


def held_preset(voc, flat):
    """A restart adjustment that puts the held nodes at 0.6895 V_OC once, before P1.

    The first segment starts from uic with VH empty, because a plate or switch node without a
    consistent value stops the first step at some corners. The restart after it has every node
    in hand, so VH, the share plate, the middle of S2 and their capacitor plates can be set there.
    """
    done = []

    def adjust(start, state):
        if done or start >= P1_RISE:
            return state
        plates = held_plates(Path(flat).read_text().splitlines())
        if len(plates) != HELD_PLATES:
            raise figures.FigureError(f"{len(plates)} capacitor plates on the held nodes, "
                                      f"{HELD_PLATES} expected")
        names = [f"v({node})" for node in list(HELD_NODES) + plates]
        missing = [name for name in names if name not in state]
        if missing:
            raise figures.FigureError(f"no state for {', '.join(missing)}")
        done.append(start)
        return {**state, **{name: SHARE_RATIO * voc for name in names}}

    return adjust


class SampleWatch:
    """Stops a segment whose Newton solve has left the window latch between the rails, and ends
    the hold once it holds a whole window cycle.

    At the tolerances of the open-load clocks a solve can land Q near mid-rail, where it stays
    and draws microamperes of crossover current from the cell.
    """

    MIDRAIL = 5e-6
    LOGIC_FLOOR = 0.5

    def __init__(self):
        self.columns = ["v(vdd)", "v(xdut.q)"]
        self.reason = ""
        self.previous = None
        self.base = 0
        self.mid_since = None
        self.rises = []

    def rewind(self, time, values):
        self.previous = (float(time), np.asarray(values, dtype=float))
        self.base = 0
        self.mid_since = None
        self.rises = [rise for rise in self.rises if rise <= time]

    def scan(self, times, rows):
        """Row number (counted from the last rewind) of the first broken row, or None."""
        all_times, all_rows, base = restart.continued(self, times, rows)

        vdd = all_rows[:, 0]
        fraction = all_rows[:, 1] / np.maximum(vdd, 1e-9)
        middle = (vdd > self.LOGIC_FLOOR) & (fraction > 0.2) & (fraction < 0.8)
        stuck = restart.stuck_between_rails(self, all_times, middle, base, self.MIDRAIL)
        if stuck is not None:
            self.reason = "latch between rails"
            return stuck

        # the runner checks hold_complete() at the end of a segment, so the segment ends a
        # little after the second rise of Q in the hold
        rises = figures.crossings(all_times, fraction, 0.5, rising=True)
        self.rises += [float(rise) for rise in rises if rise > P2_RISE + HOLD_FROM]
        if len(self.rises) < 2:
            return None
        past = np.flatnonzero(all_times[1:] >= self.rises[1] + HOLD_MARGIN)
        if past.size == 0:
            return None
        self.reason = "hold complete"
        return base + int(past[0])


def hold_complete(names, rows):
    """True once the kept rows hold two rises of Q in the hold, a whole window cycle."""
    columns = {name: position for position, name in enumerate(names)}
    time = rows[:, 0]
    fraction = rows[:, columns["v(xdut.q)"]] / np.maximum(rows[:, columns["v(vdd)"]], 1e-9)
    rises = figures.crossings(time, fraction, 0.5, rising=True)
    rises = rises[rises > P2_RISE + HOLD_FROM]
    return rises.size >= 2 and time[-1] > rises[1]


def settled_after(time, error, start):
    """The last time after start at which error falls below SETTLED."""
    times = figures.crossings(time, error, SETTLED, rising=False)
    times = times[times > start]
    if times.size == 0:
        raise figures.FigureError(f"no settling within {SETTLED:g} after {start:.6g} s")
    return float(times[-1])


def measure(wave, voc):
    """Figures of the sample and the hold, as (name, value) pairs."""
    time = wave["time"]
    half = 0.5 * wave["vdd"]

    # sample instant and share start at the sampler pins
    p1_rises = figures.crossings(time, wave["p1"], half, rising=True)
    p1_falls = figures.crossings(time, wave["p1"], half, rising=False)
    if p1_rises.size != 1 or p1_falls.size != 1 or p1_falls[0] < p1_rises[0]:
        raise figures.FigureError(f"P1 rises {p1_rises.size} and falls {p1_falls.size} times, "
                                  "once each and in that order expected")
    sample_at = float(p1_falls[0])
    p2_falls = figures.crossings(time, wave["p2"], half, rising=False)
    if p2_falls.size != 1 or p2_falls[0] > p1_rises[0]:
        raise figures.FigureError("P2 does not fall once ahead of P1")
    share_at = figures.first_after(figures.crossings(time, wave["p2"], half, rising=True),
                                   sample_at)
    before = sample_at - SAMPLE_LEAD
    held_low = figures.minimum(time, wave["mc_held"] - half, sample_at - LOAD_FROM, sample_at)
    if held_low <= 0:
        raise figures.FigureError("the held sequencer leaves its MC state before the sample")

    cell_at_sample = figures.value_at(time, wave["vdd"], before)
    tap_at_sample = figures.value_at(time, wave["tap"], before)
    vh_at_sample = figures.value_at(time, wave["vh"], before)
    load_at_sample = figures.mean(time, wave["load"], sample_at - LOAD_FROM, sample_at - LOAD_TO)
    # VH moves with the cell's ripple in the window by a few tenths of a millivolt, so the held
    # value is its mean over whole window cycles, from one rise of Q to another
    q_rises = figures.crossings(time, wave["q"], half, rising=True)
    cycles = q_rises[(q_rises > share_at + HOLD_FROM) & (q_rises <= share_at + HOLD_SPAN)]
    if cycles.size < 2:
        raise figures.FigureError(f"{cycles.size} rises of Q in the hold, two or more needed")
    vh_held = figures.mean(time, wave["vh"], cycles[0], cycles[-1])
    ripple = -(figures.minimum(time, -wave["vh"], cycles[0], cycles[-1])
               + figures.minimum(time, wave["vh"], cycles[0], cycles[-1]))

    # The cell starts to fall as soon as MC does, and VH follows it by a few tenths of a
    # millivolt while the share is still under way at slow_cold. The share is therefore taken as
    # settled once the charge still to move between the plates is worth less than 0.1% of VH.
    share_error = SHARE_PLATE * np.abs(wave["vh"] - wave["plate"]) / np.abs(wave["vh"])
    shared_at = settled_after(time, share_error, share_at)
    held_at = settled_after(time, np.abs(wave["vh"] / vh_held - 1), share_at)

    # the cell's voltage at the sample load, from its diode law
    if not 0 <= load_at_sample < ISC:
        raise figures.FigureError(f"load of {load_at_sample:.4g} A outside the cell's range")
    cell_loaded = voc / CELL_SLOPE * np.log((1 - load_at_sample / ISC)
                                            * (np.exp(CELL_SLOPE) - 1) + 1)
    return [
        ("vmref_err_pct", 100 * (vh_held / (SHARE_RATIO * voc) - 1)),
        ("share_settle_us", 1e6 * (shared_at - share_at)),
        ("hold_settle_ms", 1e3 * (held_at - share_at)),
        ("cell_sample_pct", 100 * (cell_at_sample / voc - 1)),
        ("cell_load_pct", 100 * (cell_loaded / voc - 1)),
        ("cell_settle_pct", 100 * (cell_at_sample / cell_loaded - 1)),
        ("tap_err_pct", 100 * (tap_at_sample / (0.985 * cell_at_sample) - 1)),
        ("track_err_pct", 100 * (vh_at_sample / tap_at_sample - 1)),
        ("share_err_pct", 100 * (vh_held / (0.7 * vh_at_sample) - 1)),
        ("hold_ripple_mv", 1e3 * ripple),
        ("window_cycles", cycles.size - 1),
        ("controller_load_na", 1e9 * load_at_sample),
    ]


def waveform(names, rows):
    columns = {name: position for position, name in enumerate(names)}
    missing = [name for name in KEEP.values() if name not in columns]
    if missing:
        raise figures.FigureError(f"no column {', '.join(missing)} in the run")
    wave = {"time": rows[:, 0]}
    for short, name in KEEP.items():
        wave[short] = rows[:, columns[name]]
    return wave


def settings_for(voc, folder, top="spice/magvoc.spice"):
    """The run from uic with the cell at the bottom of an undershoot.

    The controller's operating point does not converge (PSP 103 under OSDI), so every other node
    starts at zero and the blocks settle within the first 100 us. The first segment ends at
    PRESET, where VH is set.
    """
    storage = storage_level(voc)
    return restart.Settings(
        tstop=P2_RISE + HOLD_SPAN + RUN_TAIL,
        # the open-load clocks are a smooth settling, and the window's events set their own steps
        tmax=100e-6,
        options="method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18",
        rescue_options="method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-18",
        edges=(PRESET, P1_FALL),
        # P1 falling to MC falling takes 8 us; the rest of the rescue stretch is only cost
        edge_span=20e-6,
        rescue_from=P1_FALL - restart.Settings.edge_lead,
        fixture="benches/sampler_load_fixture.spice",
        top=str(top),
        fixture_cells="benches/sampler_load_cells.spice",
        params={"storage": storage},
        driven=frozenset({"v(mc_level)", "v(p1_level)", "v(p2_level)", "v(vstore)",
                          "v(vrefsource)", "v(phase)", "v(dense)"}),
        initial_ic={"v(cell)": START_RATIO * voc, "v(vsto)": storage},
        adjust=held_preset(voc, folder / "magvoc_flat.spice"),
        rescue_reasons=("latch between rails",),
    )


def main(argv):
    if len(argv) != 1:
        print("usage: sampler_load.py", file=sys.stderr)
        return 2
    voc = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"]) / "segments"

    run_folder = Path(os.environ["SIGNOFF_DIR"])
    os.environ["SIGNOFF_NETLIST"] = str(completed_netlist(run_folder / "netlist_complete.spice",
                                                          os.environ["SIGNOFF_NETLIST"]))
    top = timed_top(run_folder / "magvoc_timed.spice")
    started = wallclock.time()
    result = restart.run(folder, settings_for(voc, folder, top), list(KEEP.values()),
                         done=hold_complete, watch=SampleWatch())
    print(f"run ended: {result.ended}; {wallclock.time() - started:.0f} s of wall time")

    # the whole command: flattening, every segment and this script
    print(f"cpu_min = {figures.command_cpu_min():.3f}")
    print(f"restarts = {result.restarts}")
    print(f"points = {result.points}")
    if result.ended not in ("end", "figures complete"):
        print(f"the run did not reach its end: {result.ended}", file=sys.stderr)
        return 1

    restart.save_wave(result)
    return figures.print_figures(measure, waveform(result.names, result.rows), voc)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
