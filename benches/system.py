"""magvoc whole circuit from a dark cell, divide-by-8: the system and startup benches.

Run by signoff as a command bench: python3 benches/system.py system|startup
"""

import os
import sys
import time as wallclock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import figures  # noqa: E402
import restart  # noqa: E402

PERIOD = 16 * 20e-3
LIGHT_ON = 1e-3
SHARE_RATIO = 0.6895
TARGET_RATIO = 0.7
COUNT_BITS = 7
HOLD_SETTLE = 2e-3
HOLD_GUARD = 10e-6

KEEP = {
    "vcell": "v(vcell)",
    "vdd": "v(vdd)",
    "vh": "v(xdut.vh)",
    "mc": "v(xdut.mc)",
    "p1": "v(xdut.p1)",
    "p2": "v(xdut.p2)",
    "vd": "v(xdut.vd)",
    "setq": "v(xdut.setq)",
    "q": "v(xdut.q)",
    "ictl": "i(vctl)",
    "iswitch": "i(vsw)",
    "istore": "i(vstore_pin)",
    "icmph": "i(v.xdut.vmeter_xcmph)",
    "icmpl": "i(v.xdut.vmeter_xcmpl)",
}
COMPARATORS = ("xcmph", "xcmpl")
HELD_CAPACITANCE = 40e-12


class StateWatch:
    """Catches a Newton solve that lands the logic in a state its inputs cannot explain.

    A flip-flop may change only within a short time after a rising CLK edge or fall while its
    reset (VD, or ready for the counter) is low, and the window latch only while CMP_H or CMP_L
    asserts. The latch may not sit between the rails for longer than a few microseconds. Across
    one rising edge the period counter moves on by one or returns to zero.
    """

    SETTLE = 20e-6
    LEAD = 50e-6
    MIDRAIL = 5e-6
    LOGIC_FLOOR = 0.5

    def __init__(self, flops, clock_edges):
        self.flops = list(flops)
        self.columns = ["v(vdd)", "v(xdut.vd)", "v(xdut.setq)", "v(xdut.clrq)", "v(xdut.q)"]
        self.columns += [f"v(xdut.xseq.{name})" for name in self.flops]
        self.clock_edges = np.asarray(clock_edges, dtype=float)
        self.previous = None
        self.mid_since = None
        self.base = 0
        self.reason = ""
        self.pending = []
        self.counter = [self.columns.index(f"v(xdut.xseq.count_{bit})")
                        for bit in range(COUNT_BITS) if f"count_{bit}" in self.flops]
        self.settled = None
        self.resolving = False

    def rewind(self, time, values):
        """Start again from an accepted row, which is row 0 of the next rows scanned."""
        self.previous = (float(time), np.asarray(values, dtype=float))
        self.mid_since = None
        self.base = 0
        self.pending = []
        self.settled = None
        self.resolving = bool(self.between_rails(self.previous[1][None, :])[0])

    def between_rails(self, rows):
        vdd = rows[:, 0]
        fraction = rows[:, 4] / np.maximum(vdd, 1e-9)
        return (vdd > self.LOGIC_FLOOR) & (fraction > 0.2) & (fraction < 0.8)

    def near_edge(self, times):
        position = np.searchsorted(self.clock_edges, times, side="right") - 1
        edge = np.where(position >= 0, self.clock_edges[np.maximum(position, 0)], -np.inf)
        return (times - edge) <= self.SETTLE

    def scan(self, times, rows):
        """Row number (counted from the last rewind) of the first broken row, or None.

        rows follow self.columns, and successive calls continue one another.
        """
        all_times, all_rows, base = restart.continued(self, times, rows)

        vdd = all_rows[:, 0]
        half = 0.5 * vdd
        high = all_rows > half[:, None]
        live = vdd > self.LOGIC_FLOOR
        vd_low = ~high[:, 1]
        ready = self.columns.index("v(xdut.xseq.ready)") if "ready" in self.flops else None

        # VD resets every flip-flop at once; the counter's flip-flops also follow ready, but only
        # once ready itself has fallen for a reason
        broken = []
        changed = high[1:] != high[:-1]
        both_live = live[1:] & live[:-1]
        excused = vd_low[1:] | vd_low[:-1] | self.near_edge(all_times[1:])
        if ready is not None:
            others = np.delete(changed, ready, axis=1)[:, 5:] & high[:-1, ready][:, None]
            flops = (others.any(axis=1) | changed[:, ready]) & both_live & ~excused
        else:
            flops = changed[:, 5:].any(axis=1) & both_live & ~excused

        # A reset only clears the flip-flops, so a rise away from a clock edge is wrong even
        # while VD is low. One long step across the detector's trip has landed the first
        # synchroniser flip-flop high together with VD.
        rises = (changed[:, 5:] & high[1:, 5:]).any(axis=1)
        flops |= rises & both_live & ~self.near_edge(all_times[1:])
        broken.append(np.flatnonzero(flops))

        # The latch may settle a little ahead of the comparator that sets or clears it, when a
        # solve lands on the far side of the comparator's own snap; it must then follow.
        q_rise = high[1:, 4] & ~high[:-1, 4] & both_live
        q_fall = ~high[1:, 4] & high[:-1, 4] & both_live
        middle = self.between_rails(all_rows)

        # A run restarted from a row with the latch between the rails (a NaN in the middle of
        # its snap) leaves the side to the operating point, so that first settling is not
        # judged; without this the same restart is rejected again and again.
        if self.resolving:
            at_rail = np.flatnonzero(~middle[1:])
            settled_from = at_rail[0] if at_rail.size else len(q_rise)
            q_rise[:settled_from + 1] = False
            q_fall[:settled_from + 1] = False
            self.resolving = not at_rail.size
        for index in np.flatnonzero(q_rise | q_fall):
            cause = 2 if q_rise[index] else 3
            self.pending.append((all_times[index + 1], base + index, cause))
        latch = []
        for when, row, cause in list(self.pending):
            around = (all_times >= when - self.SETTLE) & (all_times <= when + self.LEAD)
            if high[around, cause].any():
                self.pending.remove((when, row, cause))
            elif all_times[-1] > when + self.LEAD:
                latch.append(row - base)
                self.pending.remove((when, row, cause))
        broken.append(np.array(latch, dtype=int))

        stuck = restart.stuck_between_rails(self, all_times, middle, base, self.MIDRAIL)
        broken.append(np.array([] if stuck is None else [stuck - base], dtype=int))

        broken.append(np.array(self.count_steps(all_times, high, live, base), dtype=int))

        found = [(int(where.min()), rule) for where, rule in
                 zip(broken, ("flip-flop", "latch", "latch between rails", "counter")) if where.size]
        if not found:
            return None
        first, self.reason = min(found)
        return base + first

    def count_steps(self, times, high, live, base):
        """Rows (from base) just after an edge across which the counter did not step by one."""
        if len(self.counter) != COUNT_BITS:
            return []
        ready = self.columns.index("v(xdut.xseq.ready)") if "ready" in self.flops else 1
        count = (high[:, self.counter] * (1 << np.arange(COUNT_BITS))).sum(axis=1)
        running = live & high[:, 1] & high[:, ready]
        settled = ~self.near_edge(times)
        broken = []
        for index in range(1, len(times)):
            if not running[index]:
                self.settled = None
                continue
            if not settled[index]:
                continue
            row = base + index - 1
            if self.settled is not None and count[index] != self.settled[0]:
                allowed = ((self.settled[0] + 1) % (1 << COUNT_BITS), 0)
                if count[index] not in allowed:
                    broken.append(self.settled[1] + 1 - base)
            self.settled = (int(count[index]), row)
        return broken


def clock_edges(stop, half_period=10e-3):
    """Rising CLK edges: the clock phase falls every second half period."""
    return np.arange(2 * half_period, stop + 2 * half_period, 2 * half_period)


def sequencer_flops(path):
    """Output nets of the flip-flops in the synthesised sequencer netlist."""
    names = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and "dfrbp" in fields[-1]:
            names.append(fields[1])
    if not names:
        raise figures.FigureError(f"{path}: no flip-flops found")
    return names


def powered(wave, times):
    """The times at which the supply is high enough for the logic levels to mean anything."""
    times = np.asarray(times)
    return times[np.interp(times, wave["time"], wave["vdd"]) > StateWatch.LOGIC_FLOOR]


def events(wave):
    """Release by VD, then the samples: P1 falling, P2 rising, MC falling."""
    time = wave["time"]
    half = 0.5 * wave["vdd"]
    release = powered(wave, figures.crossings(time, wave["vd"], half, rising=True))
    if release.size == 0:
        raise figures.FigureError("VD never rises")
    samples = powered(wave, figures.crossings(time, wave["p1"], half, rising=False))
    samples = samples[samples > release[0]]
    return release[0], samples


def held_error(wave, voc, releases, mc_fall):
    """Error of VH against 0.6895 V_OC, in percent, at the first release of CMP_H after MC
    falls, where the cell has come down from V_OC into the window."""
    held = figures.value_at(wave["time"], wave["vh"], figures.first_after(releases, mc_fall))
    return 100 * (held / (SHARE_RATIO * voc) - 1)


def worst_held_error(wave, voc, releases, samples):
    """The error of VH (percent) farthest from zero over every release of CMP_H that follows
    a sample, from MC falling to the next P1."""
    time = wave["time"]
    half = 0.5 * wave["vdd"]
    mc_falls = figures.crossings(time, wave["mc"], half, rising=False)
    p1_rises = figures.crossings(time, wave["p1"], half, rising=True)
    releases = np.asarray(releases, dtype=float)
    read = []
    for sample in samples:
        mc_fall = figures.first_after(mc_falls, sample)
        later = p1_rises[p1_rises > mc_fall]
        until = later[0] if later.size else time[-1]
        read.append(releases[(releases > mc_fall) & (releases < until)])
    read = np.concatenate(read) if read else np.empty(0)
    if read.size == 0:
        raise figures.FigureError("no release of CMP_H after a sample")
    errors = 100 * (np.interp(read, time, wave["vh"]) / (SHARE_RATIO * voc) - 1)
    return float(errors[np.argmax(np.abs(errors))])


def measure_system(wave, voc):
    """Figures of two divide-by-8 periods after the first sample, as (name, value) pairs."""
    time = wave["time"]
    half = 0.5 * wave["vdd"]
    release, samples = events(wave)
    if samples.size < 3:
        raise figures.FigureError(f"{samples.size} samples in the run, three needed")
    first, second, third = samples[:3]
    end = first + 2 * PERIOD

    p2_rise = figures.first_after(figures.crossings(time, wave["p2"], half, rising=True), first)
    mc_falls = figures.crossings(time, wave["mc"], half, rising=False)
    mc_fall = [figures.first_after(mc_falls, sample) for sample in (first, second, third)]

    outside_mc = (wave["mc"] < half).astype(float)
    mean_cell = figures.mean_where(time, wave["vcell"], outside_mc, first, end)
    result = [("vcell_err_pct", 100 * (mean_cell / (TARGET_RATIO * voc) - 1))]

    # the controller's own draw is what leaves the cell node and does not reach the storage
    drawn = wave["ictl"] + wave["iswitch"] - wave["istore"]
    result.append(("ictl_na", 1e9 * figures.mean(time, drawn, second, third)))
    result.append(("ivdd_na", 1e9 * figures.mean(time, wave["ictl"], second, third)))
    comparators = wave["icmph"] + wave["icmpl"]
    result.append(("comparators_na", 1e9 * figures.mean(time, comparators, second, third)))

    releases = figures.crossings(time, wave["setq"], half, rising=False)
    result.append(("first_vh_err_pct", held_error(wave, voc, releases, mc_fall[0])))
    result.append(("vh_err_pct", worst_held_error(wave, voc, releases, samples)))

    # the first period after a reset holds ten of its sixteen clocks in MC, so the first
    # gap is eleven clocks and only the second is a full period
    result.append(("sample_period_ms", 1e3 * (third - second)))

    result.append(("p1p2_gap_us", 1e6 * (p2_rise - first)))
    result.append(("mc_after_p2_us", 1e6 * (mc_fall[0] - p2_rise)))

    for fall in mc_fall[1:]:
        result.append(("fall_ms", 1e3 * (figures.first_after(releases, fall) - fall)))

    result.append(("vcell_min_v", figures.minimum(time, wave["vcell"], mc_fall[0], end)))

    # VH holds from the share until P1 of the next sample connects the 7-unit plate to T985.
    # It follows the cell by about 0.5% through the comparator inputs, and the cell stands at
    # V_OC just before P1 but at 0.7 V_OC after the share, so VH is read at every release of
    # CMP_H instead, where the cell is at the same point of the window each time.
    p1_rises = figures.crossings(time, wave["p1"], half, rising=True)
    p2_rises = figures.crossings(time, wave["p2"], half, rising=True)
    for sample in (first, second):
        held_from = figures.first_after(p2_rises, sample) + HOLD_SETTLE
        held_to = figures.first_after(p1_rises, held_from) - HOLD_GUARD
        slope, error = figures.drift(time, wave["vh"], releases, held_from, held_to)
        result.append(("vh_droop_mv", 1e3 * slope * (held_to - held_from)))
        result.append(("vh_leak_fa", 1e15 * HELD_CAPACITANCE * slope))
        result.append(("vh_leak_error_fa", 1e15 * HELD_CAPACITANCE * error))

    drops = figures.crossings(time, wave["vd"], half, rising=False)
    result.append(("vd_falls", int(np.count_nonzero(drops > first))))
    return result


def measure_startup(wave, voc):
    time = wave["time"]
    half = 0.5 * wave["vdd"]
    release, samples = events(wave)
    if samples.size < 1:
        raise figures.FigureError("no sample in the run")
    mc_fall = figures.first_after(figures.crossings(time, wave["mc"], half, rising=False),
                                  samples[0])
    releases = figures.crossings(time, wave["setq"], half, rising=False)
    return [
        ("first_sample_periods", (samples[0] - LIGHT_ON) / PERIOD),
        ("first_vh_err_pct", held_error(wave, voc, releases, mc_fall)),
    ]


def waveform(names, rows):
    columns = {name: position for position, name in enumerate(names)}
    wave = {"time": rows[:, 0]}
    for short, name in KEEP.items():
        wave[short] = rows[:, columns[name]]
    return wave


def complete(bench, margin=30e-3):
    """Whether the run holds what the bench measures, so that it can end early."""
    def check(names, rows):
        try:
            _, samples = events(waveform(names, rows))
        except figures.FigureError:
            return False
        if bench == "startup":
            return samples.size >= 1 and rows[-1, 0] > samples[0] + margin
        return samples.size >= 3 and rows[-1, 0] > max(samples[2], samples[0] + 2 * PERIOD) + margin
    return check


def main(argv):
    if len(argv) != 2 or argv[1] not in ("system", "startup"):
        print("usage: system.py system|startup", file=sys.stderr)
        return 2
    bench = argv[1]
    voc = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"]) / "segments"

    tstop = 1.05 if bench == "system" else 0.75
    settings = restart.Settings(tstop=tstop, ammeters=COMPARATORS,
                                initial_ic={"v(vsto)": "{vsto}", "v(vsto_pin)": "{vsto}"},
                                edges=tuple(clock_edges(tstop)),
                                keep_states=bool(os.environ.get("MAGVOC_KEEP_STATES")))
    flops = sequencer_flops(Path(__file__).resolve().parent.parent / "build/rtl/sequencer.spice")
    watch = StateWatch(flops, settings.edges)
    started = wallclock.time()
    # the logic's own nodes are kept too, so that a wrong state can be traced in wave.npz
    extra = ["v(xdut.clrq)", "v(xdut.run)", "v(xdut.on)"] + [f"v(xdut.xseq.{name})" for name in flops]
    result = restart.run(folder, settings, list(KEEP.values()) + extra, done=complete(bench),
                         watch=watch)
    print(f"run ended: {result.ended}; {wallclock.time() - started:.0f} s of wall time")

    print(f"cpu_min = {result.cpu_s / 60:.2f}")
    print(f"restarts = {result.restarts}")
    print(f"points = {result.points}")
    if result.ended not in ("end", "figures complete"):
        print(f"the run did not reach its end: {result.ended}", file=sys.stderr)
        return 1

    restart.save_wave(result)
    measure = measure_system if bench == "system" else measure_startup
    return figures.print_figures(measure, waveform(result.names, result.rows), voc)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
