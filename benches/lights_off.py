"""magvoc whole circuit from a dark cell, with the light going off again as the first MC starts.

Run by signoff as a command bench: python3 benches/lights_off.py
"""

import os
import sys
import time as wallclock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import figures  # noqa: E402
import restart  # noqa: E402
import system  # noqa: E402

TSTOP = 0.8
STEP_LIMIT = 100e-6
NEVER = 1e6
SHARE_SETTLE = 1e-3
AFTER_EVENT = 20e-3

KEEP = {
    "vcell": "v(vcell)",
    "vdd": "v(vdd)",
    "vsto": "v(vsto)",
    "vh": "v(xdut.vh)",
    "p1": "v(xdut.p1)",
    "p2": "v(xdut.p2)",
    "vd": "v(xdut.vd)",
    "on": "v(xdut.on)",
    "ready": "v(xdut.xseq.ready)",
    "istore": "i(vstorage)",
}
SWITCH_NODES = ["fwd", "b", "c", "en", "g", "g1", "x", "well"]


def waveform(names, rows):
    columns = {name: position for position, name in enumerate(names)}
    missing = [name for name in KEEP.values() if name not in columns]
    if missing:
        raise figures.FigureError(f"no column {', '.join(missing)}")
    wave = {"time": rows[:, 0]}
    for short, name in KEEP.items():
        wave[short] = rows[:, columns[name]]
    return wave


def count_start(wave):
    """Time at which the period counter leaves reset, the start of the first MC, or None."""
    half = 0.5 * wave["vdd"]
    rises = system.powered(wave, figures.crossings(wave["time"], wave["ready"], half, True))
    return float(rises[0]) if rises.size else None


def window(wave, dark):
    """The first sample after the light went off, and the window over which the storage
    current is averaged: from the cell first falling below the storage to one clock after the
    next sample's share, or after VD falls if that comes first."""
    time = wave["time"]
    half = 0.5 * wave["vdd"]
    samples = system.powered(wave, figures.crossings(time, wave["p1"], half, rising=False))
    samples = samples[samples > dark]
    if samples.size == 0:
        raise figures.FigureError("no sample after the light went off")
    first = float(samples[0])

    below = figures.first_after(
        figures.crossings(time, wave["vcell"], wave["vsto"], rising=False), first)

    ends = []
    later = samples[samples > below]
    if later.size:
        shares = figures.crossings(time, wave["p2"], half, rising=True)
        ends.append(figures.first_after(shares, later[0]) + AFTER_EVENT)
    drops = system.powered(wave, figures.crossings(time, wave["vd"], half, rising=False))
    drops = drops[drops > below]
    if drops.size:
        ends.append(float(drops[0]) + AFTER_EVENT)
    if not ends:
        raise figures.FigureError("neither a second sample nor a VD fall after the cell "
                                  "fell below the storage")
    return first, below, min(ends)


def measure(wave, dark):
    """Figures of the light going off, as (name, value) pairs."""
    time = wave["time"]
    start = count_start(wave)
    if start is None:
        raise figures.FigureError("the period counter never left reset")
    first, below, end = window(wave, dark)

    on = (wave["on"] > 0.5 * wave["vdd"]).astype(float)
    return [
        ("dark_delay_us", 1e6 * (dark - start)),
        ("sample_v", figures.value_at(time, wave["vcell"], first)),
        ("vh_v", figures.value_at(time, wave["vh"], first + SHARE_SETTLE)),
        ("below_ms", 1e3 * (below - dark)),
        ("dump_nc", -1e9 * figures.integral(time, wave["istore"], first, below)),
        ("window_ms", 1e3 * (end - below)),
        ("on_ms", 1e3 * figures.integral(time, on, below, end)),
        ("drain_na", 1e9 * figures.mean(time, wave["istore"], below, end)),
        ("drain_pc", 1e12 * figures.integral(time, wave["istore"], below, end)),
    ]


class LightSwitch:
    """The run's done() callback: switches the light off, then ends the run with the window.

    restart.run writes settings.params into every segment deck, and this is called between
    segments, so the light-off time set here reaches the next deck. The light goes off at the
    start of the segment after the counter leaves reset, because the photocurrent of a segment
    already run cannot be changed.
    """

    def __init__(self, settings):
        self.settings = settings
        self.settings.params["tdark"] = NEVER
        self.dark = None

    def __call__(self, names, rows):
        wave = waveform(names, rows)
        if self.dark is None:
            if count_start(wave) is not None:
                self.dark = float(wave["time"][-1])
                self.settings.params["tdark"] = self.dark
                print(f"light off at {self.dark:.6f} s", flush=True)
            return False
        try:
            end = window(wave, self.dark)[2]
        except figures.FigureError:
            return False
        return wave["time"][-1] > end


def main(argv):
    if len(argv) != 1:
        print("usage: lights_off.py", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"]) / "segments"

    # steps of up to 100 us: the cell moves by millivolts per clock in the dark, and a
    # tt stretch through the dump and 100 ms below the storage gave the storage current within
    # 0.2% of a run at the whole-circuit benches' 20 us
    settings = restart.Settings(tstop=TSTOP, tmax=STEP_LIMIT,
                                edges=tuple(system.clock_edges(TSTOP)),
                                fixture="benches/lights_off_fixture.spice",
                                fixture_cells="benches/lights_off_fixture_cells.spice",
                                keep_states=bool(os.environ.get("MAGVOC_KEEP_STATES")))
    flops = system.sequencer_flops(restart.ROOT / "build/rtl/sequencer.spice")
    watch = system.StateWatch(flops, settings.edges)
    switch = LightSwitch(settings)
    started = wallclock.time()
    # the power switch's own nodes are kept too, so that the run can be traced in wave.npz
    extra = [f"v(xdut.xpswitch.{name})" for name in SWITCH_NODES]
    extra += ["v(xdut.mc)", "v(xdut.q)", "v(xdut.run)", "i(vctl)"]
    result = restart.run(folder, settings, list(KEEP.values()) + extra, done=switch,
                         watch=watch)
    print(f"run ended: {result.ended}; {wallclock.time() - started:.0f} s of wall time")

    print(f"cpu_min = {result.cpu_s / 60:.2f}")
    print(f"restarts = {result.restarts}")
    print(f"points = {result.points}")
    if result.ended not in ("end", "figures complete"):
        print(f"the run did not reach its end: {result.ended}", file=sys.stderr)
        return 1
    if switch.dark is None:
        print("the light never went off", file=sys.stderr)
        return 1

    restart.save_wave(result)
    return figures.print_figures(measure, waveform(result.names, result.rows), switch.dark)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
