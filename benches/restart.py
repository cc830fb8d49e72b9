"""Whole-circuit transients restarted from their last accepted point.

The kit's PSP 103 devices under OSDI have no voltage limiting, so one Newton iterate that runs off
across a fold (the detector's trip, a comparator snapping, flip-flops at a clock edge) leaves NaN
that every retry of the time point inherits. We stop such a run at its first NaN report, take the
last complete row of its raw file as the state, and start a fresh run there with .ic on every
node, so that ngspice solves a consistent operating point, and every source shifted by the start
time. Only the columns that the figures need are kept across segments.
"""

import json
import os
import resource
import subprocess
import threading
import time as wallclock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import rawfile

ROOT = Path(__file__).resolve().parent.parent
FLAT_START = "**************** uncommented deck **************"
FLAT_END = "****************** complete deck ***************"
DEBUG_DUMPS = ("debug-out.txt", "debug-out2.txt", "debug-out3.txt", "debug-out4.txt")
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# nodes held by ideal sources in the fixture, which take no .ic
DRIVEN = {"v(dense)", "v(vstore)", "v(phase)", "v(clockin)", "v(vrefsource)"}


@dataclass
class Settings:
    tstop: float
    tstep: float = 1e-8
    tmax: float = 20e-6
    options: str = "method=trap xmu=0.49 reltol=1e-3 abstol=1e-12 chgtol=1e-14"
    nan_reports: int = 1
    segment_span: float = 200e-3
    max_segments: int = 2000
    keep_states: bool = False
    ammeters: tuple = ()
    # after a NaN the restart takes short steps through the event that failed
    dense_step: float = 1e-6
    dense_span: float = 20e-6
    # after a wrong logic state, or a restart that made no progress, a short stretch runs with
    # a stiffly stable method and tighter tolerances
    rescue_options: str = "method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-14"
    rescue_span: float = 1e-3
    rescue_reasons: tuple = ("flip-flop", "counter")
    # every segment that starts at or after this time runs with the rescue options
    rescue_from: float = float("inf")
    # rising clock edges: every segment stops just ahead of one and the edge itself runs with
    # the rescue options, because trap rings on the flip-flops' internal nodes
    edges: tuple = ()
    edge_lead: float = 2e-6
    edge_span: float = 50e-6
    # the circuit: a top level with its instances, the fixture's sources and its kit cells,
    # and .param lines for the fixture
    top: str = "spice/magvoc.spice"
    fixture: str = "benches/magvoc_fixture.spice"
    fixture_cells: str = "benches/magvoc_fixture_cells.spice"
    params: dict = field(default_factory=dict)
    driven: frozenset = frozenset(DRIVEN)
    # .ic values of the first segment, which starts from uic
    initial_ic: dict = field(default_factory=lambda: {"v(vsto)": "{vsto}"})
    # a function of the start time and the state that may change the state before a restart
    adjust: object = None


@dataclass
class Result:
    names: list
    rows: np.ndarray
    segments: int = 0
    restarts: int = 0
    points: int = 0
    cpu_s: float = 0.0
    ended: str = ""
    log: list = field(default_factory=list)


def continued(watch, times, rows):
    """The rows that a watch scans, led by the last row of its previous call, and the row
    number of that row counted from the watch's last rewind.

    The watch has .columns, .previous (time and row, or None), .base and .rewind(time, row).
    """
    times = np.asarray(times, dtype=float)
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != len(watch.columns) or len(times) != len(rows):
        raise ValueError("rows do not match the watched columns")
    if watch.previous is None:
        watch.rewind(times[0], rows[0])
    all_times = np.concatenate(([watch.previous[0]], times))
    all_rows = np.vstack((watch.previous[1], rows))
    watch.previous = (float(times[-1]), rows[-1].copy())
    base = watch.base
    watch.base += len(rows)
    return all_times, all_rows, base


def stuck_between_rails(watch, times, middle, base, limit):
    """Row (counted from the watch's last rewind) where a node began to sit between the rails
    for longer than limit, or None; watch.mid_since carries such a stretch across calls."""
    for index in range(1, len(times)):
        if not middle[index]:
            watch.mid_since = None
            continue
        if watch.mid_since is None:
            watch.mid_since = (times[index], base + index - 1)
        elif times[index] - watch.mid_since[0] > limit:
            row = watch.mid_since[1]
            watch.mid_since = None
            return row
    return None


def save_wave(result):
    """The run's kept columns, in $SIGNOFF_DIR/wave.npz for tracing a figure back."""
    np.savez_compressed(Path(os.environ["SIGNOFF_DIR"]) / "wave.npz",
                        names=np.array(result.names), rows=result.rows)


def spiceinit(folder, debug=True, dumps=False):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + (["set ngdebug"] if debug else [])
    lines += [f"osdi {kit / name}" for name in KIT_OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    # ngdebug also dumps the expanded deck at every restart, which only flatten() reads
    if debug and not dumps:
        for name in DEBUG_DUMPS:
            dump = folder / name
            if not dump.is_symlink():
                dump.unlink(missing_ok=True)
                dump.symlink_to(os.devnull)


def top_level(folder, ammeters=(), top="spice/magvoc.spice"):
    """The top level without its block includes, which $SIGNOFF_NETLIST replaces.

    Each instance named in ammeters gets a zero-volt source in series with its first pin (the
    supply), read as i(v.xdut.vmeter_NAME).
    """
    source = (ROOT / top).read_text().splitlines()
    kept = []
    for line in source:
        if line.lower().startswith(".include"):
            continue
        fields = line.split()
        if fields and fields[0].lower() in ammeters:
            name = fields[0].lower()
            kept.append(f"vmeter_{name} {fields[1]} {fields[1]}_{name} 0")
            line = " ".join([fields[0], f"{fields[1]}_{name}"] + fields[2:])
        kept.append(line)
    missing = set(ammeters) - {line.split()[0].lower() for line in kept if line.split()}
    if missing:
        raise ValueError(f"no instance {', '.join(sorted(missing))} in the top level")
    path = folder / "magvoc_top.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def flatten(folder, top, cells="benches/magvoc_fixture_cells.spice"):
    """The controller and the fixture's kit cells as one flat netlist, each model card once.

    Every kit transistor carries its own copies of the kit's model cards, and expanding them
    takes about 1.7 of the 2.4 CPU-s that a restart costs before its first step. We expand the
    circuit once, from the deck dump that ngdebug writes, and give instances with identical
    cards one shared card.
    """
    work = folder / "flatten"
    work.mkdir(exist_ok=True)
    spiceinit(work, debug=True, dumps=True)
    deck = work / "flatten.sp"
    deck.write_text("\n".join([
        "* magvoc flattened once for the segments",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {top}",
        f".include {ROOT / cells}",
        ".control",
        "quit 0",
        ".endc",
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    dump = work / "debug-out3.txt"
    if done.returncode != 0 or not dump.exists():
        raise RuntimeError(f"flattening failed (exit {done.returncode}); see {work}")

    text = dump.read_bytes().decode("latin-1")
    marker = text.find(FLAT_END)
    if not text.startswith(FLAT_START) or marker < 0:
        raise RuntimeError(f"{dump}: not an ngdebug deck dump")
    body = []
    for line in text[:marker].splitlines()[1:]:
        fields = line.split(None, 2)
        if len(fields) == 3 and fields[0].isdigit() and fields[1].isdigit():
            body.append(fields[2].rstrip())

    cards = {}
    names = {}
    for line in body:
        if line.lower().startswith(".model"):
            _, name, card = line.split(None, 2)
            shared = cards.setdefault(card, f"flatmodel{len(cards)}")
            names[name] = shared
    elements = [" ".join(names.get(token, token) for token in line.split())
                for line in body if not line.startswith((".", "*"))]
    if not elements or not cards:
        raise RuntimeError(f"{dump}: no elements or no models")
    flat = folder / "magvoc_flat.spice"
    flat.write_text("\n".join([f".model {name} {card}" for card, name in cards.items()]
                              + elements) + "\n")
    for dump_file in work.glob("debug-out*.txt"):
        dump_file.unlink()
    return flat


def clock_phase(start, stop, half_period=10e-3, edge=1e-9):
    """PWL of the clock phase from start to stop, shifted to begin at zero.

    ngspice drops the end-of-edge breakpoint of a periodic pulse at some periods, so an edge
    is then crossed in one step and the flip-flops switch in a single Newton solve. Explicit
    corners after every edge keep the steps short while the logic settles.
    """
    corners = [(0.0, 0.0)]
    settle = (2e-9, 5e-9, 1e-8, 3e-8, 1e-7, 3e-7, 1e-6, 3e-6, 1e-5)
    count = int(stop / half_period) + 1
    for index in range(1, count + 1):
        at = index * half_period
        low, high = (0.0, 1.0) if index % 2 else (1.0, 0.0)
        corners.append((at, low))
        corners.append((at + edge, high))
        corners.extend((at + edge + delay, high) for delay in settle)
    times = np.array([time for time, _ in corners])
    values = np.array([value for _, value in corners])
    first = float(np.interp(start, times, values))
    kept = times > start
    pairs = [(0.0, first)] + list(zip(times[kept] - start, values[kept]))
    return " ".join(f"{float(time)!r} {float(value):g}" for time, value in pairs)


def write_deck(path, start, until, settings, state, saved, flat, mode="plain"):
    """One segment's deck from start to until; mode is plain, dense (short steps first),
    rescue or edge (both with the rescue options).

    The header's corner settings are kept; its model libraries are already in the flat netlist.
    """
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
    corner = [line for line in header if not line.lower().startswith((".lib", ".include"))]
    tight = mode in ("rescue", "edge") or start >= settings.rescue_from
    lines = [
        f"* magvoc whole circuit from {start:.9g} s",
        *corner,
        f".include {flat}",
        f".param tshift={start!r}",
        *[f".param {name}={value!r}" for name, value in settings.params.items()],
        f".include {ROOT / settings.fixture}",
        f"vphase phase 0 pwl({clock_phase(start, settings.tstop)})",
        f".option {settings.rescue_options if tight else settings.options}",
    ]
    if mode == "dense":
        # breakpoints every dense_step hold the steps short
        count = int(round(settings.dense_span / settings.dense_step))
        corners = " ".join(f"{step * settings.dense_step!r} 0" for step in range(count + 1))
        lines.append(f"vdense dense 0 pwl({corners})")
    if state is None:
        for name, value in settings.initial_ic.items():
            lines.append(f".ic {name}={value}")
    else:
        for name, value in state.items():
            lines.append(f".ic {name}={value!r}")
    if saved:
        lines.append(".save " + " ".join(saved))
    uic = " uic" if state is None else ""
    stop = until - start
    lines.append(f".tran {settings.tstep!r} {stop!r} 0 {settings.tmax!r}{uic}")
    lines.append(".end")
    path.write_text("\n".join(lines) + "\n")


class Segment:
    """One ngspice run, watched while it writes its raw file."""

    def __init__(self, folder, deck, raw, settings, start, watch):
        self.folder = folder
        self.deck = deck
        self.raw = raw
        self.settings = settings
        self.start = start
        self.watch = watch
        self.blocks = []
        self.variables = None
        self.reason = "end"
        self.bad_row = None
        self.nan_seen = 0
        self.columns = None
        self.rows = None
        self.cpu = 0.0

    def _stdout(self, process, log):
        for line in process.stdout:
            if "is nan" in line:
                self.nan_seen += 1
                continue
            if line.startswith("OSDI(debug)"):
                continue
            log.write(line)
            if "too small" in line.lower():
                self.reason = "timestep"

    def _take(self, stream):
        """Store the rows written since the last call; True at the first broken row."""
        block = stream.read()
        if block is None or len(block) == 0:
            return False
        if self.variables is None:
            self.variables = stream.variables
            if self.watch is not None:
                index = {name: position for position, name in enumerate(self.variables)}
                missing = [name for name in self.watch.columns if name not in index]
                if missing:
                    raise rawfile.RawError(f"{self.raw}: no variable {', '.join(missing)}")
                self.columns = [index[name] for name in self.watch.columns]
        self.blocks.append(block)
        if self.watch is None or self.bad_row is not None:
            return False
        bad = self.watch.scan(block[:, 0] + self.start, block[:, self.columns])
        if bad is None:
            return False
        self.bad_row = max(bad, 0)
        return True

    def run(self):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        stream = rawfile.Stream(self.raw)
        with open(self.folder / (self.deck.stem + ".log"), "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "-r", self.raw.name, self.deck.name],
                                       cwd=self.folder, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True)
            reader = threading.Thread(target=self._stdout, args=(process, log))
            reader.start()
            try:
                while True:
                    ended = process.poll() is not None
                    if self._take(stream):
                        self.reason = "watch"
                        break
                    if 0 < self.settings.nan_reports <= self.nan_seen:
                        self.reason = "nan"
                        break
                    if ended:
                        break
                    wallclock.sleep(0.2)
            finally:
                if process.poll() is None:
                    process.kill()
                code = process.wait()
                reader.join()
        if self.reason not in ("watch", "nan") and self._take(stream):
            self.reason = "watch"
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        if self.reason == "end" and code != 0:
            self.reason = f"exit {code}"
        if self.blocks:
            self.rows = np.concatenate(self.blocks)
        return self


def plan(settings, start, mode):
    """The mode and end time of the segment that starts at start."""
    edges = np.asarray(settings.edges, dtype=float)
    ahead = edges[edges > start]
    upcoming = float(ahead[0]) if ahead.size else np.inf
    if upcoming - start <= settings.edge_lead:
        return "edge", min(settings.tstop, upcoming + settings.edge_span)
    span = settings.rescue_span if mode == "rescue" else settings.segment_span
    until = min(settings.tstop, start + span, upcoming - settings.edge_lead / 2)
    return mode, until


def run(folder, settings, keep, done=None, watch=None, initial=None):
    """Run from a dark start to settings.tstop; return the kept columns of every accepted point.

    keep lists raw variable names. done(names, rows) may end the run early once the figures
    are in hand. watch, if given, has the raw names it reads in .columns, and .scan(times, rows)
    returns the first row that breaks the circuit's invariants (a Newton solve that landed in
    the wrong state) or None; .rewind(row) sets its state back to an accepted row. The run
    restarts from the row before a broken one.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, settings.nan_reports > 0)
    flat = flatten(folder, top_level(folder, settings.ammeters, settings.top),
                   settings.fixture_cells)

    start = 0.0
    state = None
    saved = None
    if initial is not None:
        start, state = initial
        saved = [name for name in state] + [name for name in keep if name not in state]
    pieces = []
    result = Result(names=["time"] + list(keep), rows=np.empty((0, len(keep) + 1)))
    mode = "plain"

    while True:
        if result.segments >= settings.max_segments:
            result.ended = f"stopped after {result.segments} segments at {start:.6g} s"
            break
        index = result.segments
        deck = folder / f"segment{index:04d}.sp"
        raw = folder / f"segment{index:04d}.raw"
        mode, until = plan(settings, start, mode)
        write_deck(deck, start, until, settings, state, saved, flat, mode)
        segment = Segment(folder, deck, raw, settings, start, watch).run()
        result.segments += 1
        result.cpu_s += segment.cpu
        reason = segment.reason

        if segment.variables is None:
            result.ended = f"segment {index} wrote no raw file ({reason})"
            break
        names, rows = segment.variables, segment.rows
        raw.unlink(missing_ok=True)
        last = rawfile.last_finite(rows)
        if segment.bad_row is not None:
            last = min(last, segment.bad_row - 1)
        # the same deck would fail the same way, so a segment without progress is run once
        # more as a rescue, and the run ends if that makes none either
        if last < 1:
            result.restarts += 1
            if mode == "rescue":
                result.ended = f"segment {index} from {start:.6g} s made no progress ({reason})"
                break
            mode = "rescue"
            if watch is not None and np.isfinite(rows[0]).all():
                column = {name: position for position, name in enumerate(names)}
                watch.rewind(start, rows[0, [column[name] for name in watch.columns]])
            print(f"segment {index}: no progress from {start:.6f} s, {reason}, "
                  f"{segment.cpu:.1f} CPU-s", flush=True)
            for stale in folder.glob(f"segment{index:04d}.*"):
                if stale.suffix != ".log":
                    stale.unlink()
            continue
        if saved is None:
            saved = [name for name in names[1:] if "#" not in name]

        column = {name: position for position, name in enumerate(names)}
        kept = rows[: last + 1, [0] + [column[name] for name in keep]].copy()
        kept[:, 0] += start
        if pieces:
            kept = kept[1:]
        pieces.append(kept)
        result.points += len(kept)
        result.log.append((index, start, float(kept[-1, 0]), reason, segment.cpu))
        why = f" ({watch.reason})" if reason == "watch" else ""
        print(f"segment {index}: {start:.6f} to {kept[-1, 0]:.6f} s, {reason}{why}, "
              f"{segment.cpu:.1f} CPU-s", flush=True)

        end = float(rows[last, 0]) + start
        if watch is not None:
            watch.rewind(end, rows[last, [column[name] for name in watch.columns]])
        finished = end >= settings.tstop * (1 - 1e-9)
        if finished:
            result.ended = "end"
            break
        if done is not None and done(result.names, np.concatenate(pieces)):
            result.ended = "figures complete"
            break

        state = {name: float(rows[last, column[name]]) for name in saved
                 if name.startswith("v(") and name not in settings.driven}
        if settings.adjust is not None:
            state = settings.adjust(end, state)
        if settings.keep_states:
            (folder / f"state{index + 1:04d}.json").write_text(
                json.dumps({"start": end, "state": state}))
        start = end
        if reason in ("nan", "timestep", "watch"):
            result.restarts += 1
        if reason == "watch" and watch.reason in settings.rescue_reasons:
            mode = "rescue"
        elif reason == "nan":
            mode = "dense"
        else:
            mode = "plain"
        for stale in folder.glob(f"segment{index:04d}.*"):
            if stale.suffix != ".log":
                stale.unlink()

    result.rows = np.concatenate(pieces) if pieces else result.rows
    return result
