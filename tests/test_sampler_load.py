"""Tests of the figures of the sampler bench on the real controller (benches/sampler_load.py)."""

import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import figures  # noqa: E402
import restart  # noqa: E402
import sampler_load  # noqa: E402

VOC = 1.2
SAMPLE = 0.1
GAP = 3e-6
SHARE = SAMPLE + GAP
CELL = 0.99 * VOC
TAP_ERROR = 2e-4
LOAD = 100e-9
SHARE_TAU = 20e-6
DRIFT = -2e-3
DRIFT_SPAN = 4e-3
HELD_ERROR = -0.5e-2
WINDOW_RISES = tuple(SHARE + 4.5e-3 + 3e-3 * cycle for cycle in range(5))
RIPPLE = 0.1e-3


def sample_run(tau=SHARE_TAU, drift=DRIFT):
    """One sample and hold with every figure known in advance.

    The cell sits at 0.99 V_OC through the sample and falls to 0.7 V_OC after the share. The
    share between the 7 and 3 unit plates decays with tau, and both plates then drift by drift
    over 4 ms, down to a held value 0.5% under 0.6895 V_OC. From the first rise of Q on, VH
    ripples by 0.1 mV either way with the window's 3 ms cycle.
    """
    edges = (SAMPLE - 0.02, SAMPLE - 0.02 - GAP, SAMPLE, SHARE)
    grid = [np.arange(0, 0.125, 10e-6), SHARE + np.geomspace(1e-9, 5e-3, 4000)]
    grid += [edge + np.linspace(-3e-6, 3e-6, 61) for edge in edges]
    time = np.unique(np.concatenate(grid))

    since = np.clip(time - SHARE, 0, None)
    vdd = CELL - (CELL - 0.7 * VOC) * np.clip(since / 5e-3, 0, 1)
    p1 = VOC * ((time >= SAMPLE - 0.02) & (time < SAMPLE))
    p2 = VOC * ((time < SAMPLE - 0.02 - GAP) | (time >= SHARE))
    tap = 0.985 * vdd * (1 + TAP_ERROR)

    tracked = 0.985 * CELL * (1 + TAP_ERROR)
    held = 0.6895 * VOC * (1 + HELD_ERROR)
    final = held - drift
    difference = tracked * np.exp(-since / tau)
    common = final + drift * np.clip(since / DRIFT_SPAN, 0, 1)
    cycling = time >= WINDOW_RISES[0]
    common += np.where(cycling, RIPPLE * np.sin(2 * np.pi * (time - WINDOW_RISES[0]) / 3e-3), 0)
    q = VOC * sum((time >= rise) & (time < rise + 0.3e-3) for rise in WINDOW_RISES)
    vh = np.where(time < SHARE, tap, common + 0.3 * difference)
    plate = np.where(time < SHARE, 0.0, common - 0.7 * difference)
    return {
        "time": time, "vdd": vdd, "tap": tap, "vh": vh, "plate": plate, "p1": p1, "p2": p2,
        "q": q, "load": np.full_like(time, LOAD), "mc_held": np.full_like(time, VOC),

    }


class KnownAnswer(unittest.TestCase):

    def setUp(self):
        self.got = dict(sampler_load.measure(sample_run(), VOC))

    def test_held_value(self):
        self.assertAlmostEqual(self.got["vmref_err_pct"], 100 * HELD_ERROR, delta=1e-4)

    def test_share_settling(self):
        # settled when 0.3 of the plate difference is 0.1% of VH
        final = 0.6895 * VOC * (1 + HELD_ERROR) - DRIFT
        tracked = 0.985 * CELL * (1 + TAP_ERROR)
        expected = SHARE_TAU * np.log(0.3 * tracked * 0.999 / (1e-3 * final))
        self.assertAlmostEqual(self.got["share_settle_us"], 1e6 * expected, delta=1.0)

    def test_hold_settling(self):
        held = 0.6895 * VOC * (1 + HELD_ERROR)
        expected = DRIFT_SPAN * (1 - 1e-3 * held / abs(DRIFT))
        self.assertAlmostEqual(self.got["hold_settle_ms"], 1e3 * expected, delta=0.01)

    def test_cell_and_tap(self):
        self.assertAlmostEqual(self.got["cell_sample_pct"], -1.0, delta=1e-6)
        self.assertAlmostEqual(self.got["tap_err_pct"], 100 * TAP_ERROR, delta=1e-6)
        self.assertAlmostEqual(self.got["track_err_pct"], 0.0, delta=1e-6)
        self.assertAlmostEqual(self.got["controller_load_na"], 100.0, delta=1e-6)

    def test_cell_load(self):
        loaded = np.log((1 - LOAD / 10e-6) * (np.exp(8) - 1) + 1) / 8
        self.assertAlmostEqual(self.got["cell_load_pct"], 100 * (loaded - 1), delta=1e-6)
        self.assertAlmostEqual(self.got["cell_settle_pct"], 100 * (0.99 / loaded - 1), delta=1e-6)

    def test_window(self):
        # five rises of Q from 2 to 17 ms after the share
        self.assertEqual(self.got["window_cycles"], 4)
        self.assertAlmostEqual(self.got["hold_ripple_mv"], 2e3 * RIPPLE, delta=1e-4)

    def test_share_error(self):
        held = 0.6895 * VOC * (1 + HELD_ERROR)
        tracked = 0.985 * CELL * (1 + TAP_ERROR)
        self.assertAlmostEqual(self.got["share_err_pct"], 100 * (held / (0.7 * tracked) - 1),
                               delta=1e-4)


class Settling(unittest.TestCase):

    def test_slow_share(self):
        got = dict(sampler_load.measure(sample_run(tau=100e-6), VOC))
        fast = dict(sampler_load.measure(sample_run(tau=50e-6), VOC))
        self.assertAlmostEqual(got["share_settle_us"] / fast["share_settle_us"], 2.0, delta=0.01)

    def test_drift_does_not_delay_the_share(self):
        # a drift of either sign, larger than 0.1% of VH, moves both plates together
        for drift in (-5e-3, 5e-3):
            got = dict(sampler_load.measure(sample_run(drift=drift), VOC))
            reference = dict(sampler_load.measure(sample_run(drift=0.0), VOC))
            self.assertAlmostEqual(got["share_settle_us"], reference["share_settle_us"],
                                   delta=0.5)

    def test_last_settling_counts(self):
        time = np.linspace(0, 1, 1001)
        error = np.where(time < 0.2, 1.0, 0.0) + np.where((time > 0.5) & (time < 0.6), 1.0, 0.0)
        self.assertAlmostEqual(sampler_load.settled_after(time, error, 0.0), 0.6, delta=1e-3)
        flipped = np.where(time < 0.6, 1.0, 0.0)
        self.assertAlmostEqual(sampler_load.settled_after(time, flipped, 0.0), 0.6, delta=1e-3)


class BadRuns(unittest.TestCase):

    def test_no_sample(self):
        wave = sample_run()
        wave["p1"] = np.zeros_like(wave["time"])
        with self.assertRaises(figures.FigureError):
            sampler_load.measure(wave, VOC)

    def test_swapped_phases(self):
        wave = sample_run()
        wave["p1"], wave["p2"] = wave["p2"], wave["p1"]
        with self.assertRaises(figures.FigureError):
            sampler_load.measure(wave, VOC)

    def test_run_ends_before_the_hold(self):
        wave = sample_run()
        kept = wave["time"] < SHARE + 6e-3
        with self.assertRaises(figures.FigureError):
            sampler_load.measure({name: values[kept] for name, values in wave.items()}, VOC)

    def test_no_window(self):
        wave = sample_run()
        wave["q"] = np.where(wave["time"] > SHARE + 6e-3, 0.0, wave["q"])
        with self.assertRaises(figures.FigureError):
            sampler_load.measure(wave, VOC)

    def test_nan(self):
        wave = sample_run()
        wave["vh"][len(wave["vh"]) // 2] = np.nan
        with self.assertRaises(figures.FigureError):
            sampler_load.measure(wave, VOC)

    def test_negative_load(self):
        wave = sample_run()
        wave["load"] = -wave["load"]
        with self.assertRaises(figures.FigureError):
            sampler_load.measure(wave, VOC)

    def test_held_sequencer_leaves_mc(self):
        wave = sample_run()
        wave["mc_held"] = np.where(wave["time"] > SAMPLE - 1e-3, 0.0, VOC)
        with self.assertRaises(figures.FigureError):
            sampler_load.measure(wave, VOC)

    def test_missing_column(self):
        names = ["time"] + [name for name in sampler_load.KEEP.values() if name != "v(xdut.vh)"]
        with self.assertRaises(figures.FigureError):
            sampler_load.waveform(names, np.zeros((3, len(names))))


class Storage(unittest.TestCase):

    def test_levels(self):
        self.assertAlmostEqual(sampler_load.storage_level(1.3), 0.3)
        self.assertAlmostEqual(sampler_load.storage_level(0.9), 0.6)
        self.assertAlmostEqual(sampler_load.storage_level(1.1), 0.45)


class FailedRun(unittest.TestCase):
    """The command exits non-zero when the runner does not reach the end."""

    def test_exit_code(self):
        stopped = restart.Result(names=["time"], rows=np.empty((0, 1)), cpu_s=30.0,
                                 ended="segment 4 from 0.1 s made no progress (nan)")
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.dict(os.environ, {"SIGNOFF_VDD": "1.3", "SIGNOFF_DIR": folder}), \
                mock.patch.object(restart, "run", return_value=stopped), \
                mock.patch.object(sampler_load, "completed_netlist",
                                  return_value=Path(folder) / "netlist.spice"), \
                mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": "netlist.spice"}):
            self.assertEqual(sampler_load.main(["sampler_load.py"]), 1)


class Decks(unittest.TestCase):
    """The first segment starts from uic with the bench's .ic values, and the segments from
    just before P1 falls run with the rescue options."""

    def deck(self, settings, start=0.0, state=None):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* tt\n.param vdd=1.3\n")
            deck = Path(folder) / "segment.sp"
            with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": str(header)}):
                restart.write_deck(deck, start, start + 0.01, settings, state, None,
                                   "flat.spice")
            return deck.read_text().splitlines()

    def test_options_by_start(self):
        settings = sampler_load.settings_for(1.3, Path("flat.spice"))
        state = {"v(vdd)": 1.29}
        early = self.deck(settings, sampler_load.P1_FALL - 10e-6, state)
        late = self.deck(settings, sampler_load.P1_FALL - 1e-6, state)
        self.assertIn(f".option {settings.options}", early)
        self.assertIn(f".option {settings.rescue_options}", late)
        self.assertNotEqual(settings.options, settings.rescue_options)

    def test_system_options_unchanged(self):
        settings = restart.Settings(tstop=1.0)
        self.assertIn(f".option {settings.options}", self.deck(settings, 0.5, {"v(vdd)": 0.8}))

    def test_default_storage(self):
        lines = self.deck(restart.Settings(tstop=0.01))
        self.assertIn(".ic v(vsto)={vsto}", lines)
        self.assertTrue(lines[-2].endswith(" uic"))

    def test_bench_values(self):
        lines = self.deck(sampler_load.settings_for(1.3, Path("flat.spice")))
        self.assertIn(".ic v(cell)=0.884", [line[:17] for line in lines])
        self.assertIn(".ic v(vsto)=0.3", lines)
        self.assertNotIn(".ic v(vsto)={vsto}", lines)
        self.assertTrue(lines[-2].endswith(" uic"))


FLAT = Path(HERE) / "cases" / "sampler_load_flat.spice"


class HeldStart(unittest.TestCase):
    """VH and the plates of its capacitors are set once, at the first restart before P1."""

    def test_plates(self):
        plates = sampler_load.held_plates(FLAT.read_text().splitlines())
        self.assertEqual(plates, ["xdut.xsampler.x1.1", "xdut.xsampler.x7.1"])

    def adjust(self, plates=10):
        folder = tempfile.mkdtemp()
        flat = Path(folder) / "flat.spice"
        lines = []
        for index in range(plates):
            node = "xdut.vh" if index < 7 else "xdut.xsampler.plate3"
            lines += [f"r.xdut.xsampler.x{index}.r1 {node} xdut.xsampler.x{index}.1 r=55m",
                      f"c.xdut.xsampler.x{index}.c1 xdut.xsampler.x{index}.1 0 flatmodel0"]
        flat.write_text("\n".join(lines) + "\n")
        state = {f"v(xdut.xsampler.x{index}.1)": 0.0 for index in range(plates)}
        state.update({"v(xdut.vh)": 0.01, "v(xdut.xsampler.plate3)": 0.01,
                      "v(xdut.xsampler.mid2)": 0.01, "v(vdd)": 0.884})
        return sampler_load.held_preset(1.3, flat), state

    def test_once_before_p1(self):
        adjust, state = self.adjust()
        first = adjust(0.5e-3, state)
        self.assertAlmostEqual(first["v(xdut.vh)"], 0.6895 * 1.3)
        self.assertAlmostEqual(first["v(xdut.xsampler.x9.1)"], 0.6895 * 1.3)
        self.assertEqual(first["v(vdd)"], 0.884)
        self.assertEqual(adjust(1e-3, state)["v(xdut.vh)"], 0.01)

    def test_not_after_p1(self):
        adjust, state = self.adjust()
        self.assertEqual(adjust(sampler_load.P1_RISE + 1e-3, state)["v(xdut.vh)"], 0.01)

    def test_plate_missing(self):
        adjust, state = self.adjust(plates=9)
        with self.assertRaises(figures.FigureError):
            adjust(0.5e-3, state)


class Latch(unittest.TestCase):

    def rows(self, q):
        return np.column_stack((np.full(len(q), 1.0), q))

    def test_between_rails(self):
        times = 1e-6 * np.arange(20)
        q = np.where((np.arange(20) >= 5) & (np.arange(20) < 15), 0.5, 1.0)
        watch = sampler_load.SampleWatch()
        self.assertEqual(watch.scan(times, self.rows(q)), 5)
        self.assertEqual(watch.reason, "latch between rails")

    def test_edge_passes(self):
        times = 1e-6 * np.arange(20)
        q = np.where(times < 5e-6, 0.0, np.where(times < 8e-6, 0.5, 1.0))
        self.assertIsNone(sampler_load.SampleWatch().scan(times, self.rows(q)))

    def test_across_calls(self):
        times = 1e-6 * np.arange(20)
        q = np.where(np.arange(20) >= 8, 0.4, 0.0)
        watch = sampler_load.SampleWatch()
        self.assertIsNone(watch.scan(times[:12], self.rows(q[:12])))
        self.assertEqual(watch.scan(times[12:], self.rows(q[12:])), 8)

    def test_dark_supply(self):
        times = 1e-6 * np.arange(20)
        rows = np.column_stack((np.full(len(times), 0.3), np.full(len(times), 0.15)))
        self.assertIsNone(sampler_load.SampleWatch().scan(times, rows))


class HoldEnd(unittest.TestCase):
    """The run ends a little after the second rise of Q from 2 ms after P2 rises."""

    def rows(self, times, q):
        return np.column_stack((np.full(len(times), 1.0), q))

    def window(self, rises):
        times = sampler_load.P2_RISE + 1e-6 * np.arange(12000)
        q = np.zeros(len(times))
        for rise in rises:
            q[(times >= rise) & (times < rise + 0.5e-3)] = 1.0
        return times, q

    def test_second_rise(self):
        start = sampler_load.P2_RISE
        times, q = self.window((start + 1e-3, start + 3e-3, start + 6e-3, start + 9e-3))
        row = sampler_load.SampleWatch().scan(times, self.rows(times, q))
        self.assertAlmostEqual(times[row], start + 6e-3 + sampler_load.HOLD_MARGIN, delta=2e-6)

    def test_across_segments(self):
        start = sampler_load.P2_RISE
        times, q = self.window((start + 3e-3, start + 7e-3))
        watch = sampler_load.SampleWatch()
        self.assertIsNone(watch.scan(times[:5000], self.rows(times[:5000], q[:5000])))
        row = watch.scan(times[5000:], self.rows(times[5000:], q[5000:]))
        self.assertAlmostEqual(times[row], start + 7e-3 + sampler_load.HOLD_MARGIN, delta=2e-6)

    def test_rewound_rise_forgotten(self):
        start = sampler_load.P2_RISE
        times, q = self.window((start + 3e-3, start + 7e-3))
        watch = sampler_load.SampleWatch()
        watch.scan(times[:5000], self.rows(times[:5000], q[:5000]))
        watch.rewind(start + 2.5e-3, [1.0, 0.0])
        kept = times > start + 2.5e-3
        times, q = times[kept], q[kept]
        self.assertIsNone(watch.scan(times[:2000], self.rows(times[:2000], q[:2000])))

    def test_complete(self):
        start = sampler_load.P2_RISE
        times, q = self.window((start + 3e-3, start + 7e-3))
        names = ["time", "v(vdd)", "v(xdut.q)"]
        rows = np.column_stack((times, np.ones(len(times)), q))
        self.assertTrue(sampler_load.hold_complete(names, rows))
        early = times < start + 6e-3
        self.assertFalse(sampler_load.hold_complete(names, rows[early]))
        # a Q that stays low in the hold
        rows[:, 2] = 0.0
        self.assertFalse(sampler_load.hold_complete(names, rows))


class CompletedNetlist(unittest.TestCase):

    def netlist(self, folder, cells):
        path = Path(folder) / "netlist.spice"
        path.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in cells))
        return path

    def included(self, path):
        return [line.split()[1] for line in path.read_text().splitlines()]

    def test_sampler_alone(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = self.netlist(folder, ["sampler"])
            with mock.patch.object(Path, "exists", return_value=True):
                path = sampler_load.completed_netlist(Path(folder) / "out.spice", netlist)
            included = self.included(path)
        names = [Path(name).name for name in included]
        self.assertEqual(names[0], "netlist.spice")
        self.assertNotIn("sampler.spice", names)
        for block in ("wstring", "bias", "detector", "wcmp", "latch", "pswitch"):
            self.assertIn(f"{block}.spice", names)
        self.assertIn(str(Path(restart.ROOT) / "build" / "rtl" / "sequencer.spice"), included)
        self.assertIn("sg13g2_stdcell.spice", names)

    def test_every_block_listed(self):
        cells = ["wstring", "bias", "detector", "wcmp", "latch", "sampler", "pswitch", "sequencer"]
        with tempfile.TemporaryDirectory() as folder:
            netlist = self.netlist(folder, cells)
            path = sampler_load.completed_netlist(Path(folder) / "out.spice", netlist)
            self.assertEqual(self.included(path), [str(netlist.resolve())])

    def test_missing_schematic(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = self.netlist(folder, ["sampler"])
            top = Path(folder) / "top.spice"
            top.write_text(".include nosuchblock.spice\n")
            with mock.patch.object(restart, "ROOT", Path(folder)):
                with self.assertRaises(figures.FigureError):
                    sampler_load.completed_netlist(Path(folder) / "out.spice", netlist,
                                                   top="top.spice")


class TimedTop(unittest.TestCase):

    def test_sequencer_held(self):
        with tempfile.TemporaryDirectory() as folder:
            lines = sampler_load.timed_top(Path(folder) / "top.spice").read_text().splitlines()
        held = [line for line in lines if line.split()[-1:] == ["sequencer"]]
        timing = [line for line in lines if line.split()[-1:] == ["sequencer_timing"]]
        self.assertEqual(held, ["xseq CLK DIV8 VD Q MC_HELD P1_HELD P2_HELD RUN_HELD ON_HELD "
                                "VDD VSS sequencer"])
        self.assertEqual(timing, ["xtiming CLK DIV8 VD Q MC P1 P2 RUN ON VDD VSS "
                                  "sequencer_timing"])

    def test_no_sequencer(self):
        with tempfile.TemporaryDirectory() as folder:
            top = Path(folder) / "top.spice"
            top.write_text("* top\n.subckt magvoc VDD VSS\n.ends magvoc\n")
            with mock.patch.object(restart, "ROOT", Path(folder)):
                with self.assertRaises(figures.FigureError):
                    sampler_load.timed_top(Path(folder) / "out.spice", top="top.spice")


if __name__ == "__main__":
    unittest.main()
