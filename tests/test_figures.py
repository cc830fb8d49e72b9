"""Tests of the whole-circuit figures (benches/figures.py, benches/system.py) and raw reader."""

import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import figures  # noqa: E402
import rawfile  # noqa: E402
import restart  # noqa: E402
import system  # noqa: E402

EDGE = 1e-6


def pulses(time, intervals, high, low=0.0):
    """A waveform that is high within each (start, end) interval, with 1 us edges."""
    value = np.full_like(time, low)
    for start, end in intervals:
        rise = np.clip((time - start) / EDGE, 0, 1)
        fall = np.clip((end - time) / EDGE, 0, 1)
        value = np.maximum(value, low + (high - low) * np.minimum(rise, fall))
    return value


def dense(*edges):
    """A time grid of 10 us with extra points around every edge."""
    grid = [np.arange(0, 1.2, 10e-6)]
    for edge in edges:
        grid.append(edge + np.linspace(-3 * EDGE, 3 * EDGE, 61))
    return np.unique(np.concatenate(grid))


class Crossings(unittest.TestCase):

    def test_ramp(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        signal = np.array([0.0, 2.0, 2.0, 0.0])
        self.assertAlmostEqual(figures.crossings(time, signal, 0.5, rising=True)[0], 0.25)
        self.assertAlmostEqual(figures.crossings(time, signal, 0.5, rising=False)[0], 2.75)

    def test_level_waveform(self):
        time = np.array([0.0, 1.0])
        np.testing.assert_allclose(
            figures.crossings(time, np.array([0.0, 1.0]), np.array([0.5, 0.25]), True), [0.4])

    def test_no_crossing(self):
        time = np.linspace(0, 1, 5)
        self.assertEqual(figures.crossings(time, time, 2.0, rising=True).size, 0)

    def test_first_after(self):
        self.assertEqual(figures.first_after([0.1, 0.2, 0.3], 0.15), 0.2)
        with self.assertRaises(figures.FigureError):
            figures.first_after([0.1, 0.2], 0.25)


class Averages(unittest.TestCase):

    def test_integral_and_mean(self):
        time = np.array([0.0, 2.0])
        signal = np.array([0.0, 4.0])
        self.assertAlmostEqual(figures.integral(time, signal, 0.0, 2.0), 4.0)
        self.assertAlmostEqual(figures.mean(time, signal, 1.0, 2.0), 3.0)

    def test_mean_where(self):
        time = np.linspace(0, 4, 4001)
        weight = (time < 1) | (time >= 3)
        signal = np.where(weight, 1.0, 3.0)
        self.assertAlmostEqual(
            figures.mean_where(time, signal, weight.astype(float), 0.0, 4.0), 1.0, places=2)

    def test_minimum_either_order(self):
        time = np.linspace(0, 1, 1001)
        deep = 1 - 0.5 * np.exp(-((time - 0.3) / 0.01) ** 2)
        shallow = 1 - 0.2 * np.exp(-((time - 0.7) / 0.01) ** 2)
        self.assertAlmostEqual(figures.minimum(time, deep * shallow, 0, 1), 0.5, places=3)
        swapped = deep[::-1] * shallow[::-1]
        self.assertAlmostEqual(figures.minimum(time, swapped, 0, 1), 0.5, places=3)


class Drift(unittest.TestCase):

    def test_slope_at_events(self):
        time = np.linspace(0, 1, 100001)
        swing = np.where(np.sin(2 * np.pi * 50 * time) > 0, 1e-3, -1e-3)
        signal = 0.7 - 2e-3 * time + swing
        events = np.arange(0.1, 0.9, 0.02) + 0.002
        slope, error = figures.drift(time, signal, events, 0.05, 0.95)
        self.assertAlmostEqual(slope, -2e-3, delta=1e-6)
        self.assertLess(error, 1e-6)

    def test_events_outside_ignored(self):
        time = np.linspace(0, 1, 1001)
        signal = np.where(time < 0.5, 0.0, 1.0 + time)
        slope, _ = figures.drift(time, signal, [0.1, 0.2, 0.6, 0.7, 0.8], 0.55, 1.0)
        self.assertAlmostEqual(slope, 1.0, places=9)

    def test_two_events_fail(self):
        time = np.linspace(0, 1, 11)
        with self.assertRaises(figures.FigureError):
            figures.drift(time, time, [0.2, 0.4, 0.9], 0.0, 0.5)

    def test_nan_fails(self):
        time = np.linspace(0, 1, 11)
        signal = time.copy()
        signal[3] = np.nan
        with self.assertRaises(figures.FigureError):
            figures.drift(time, signal, [0.2, 0.4, 0.6], 0.0, 1.0)


class BadInput(unittest.TestCase):

    def test_nan(self):
        time = np.linspace(0, 1, 5)
        signal = np.array([0.0, 1.0, np.nan, 1.0, 0.0])
        with self.assertRaises(figures.FigureError):
            figures.mean(time, signal, 0, 1)

    def test_time_backwards(self):
        with self.assertRaises(figures.FigureError):
            figures.crossings(np.array([0.0, 2.0, 1.0]), np.zeros(3), 0.5, True)

    def test_window_outside(self):
        time = np.linspace(0, 1, 5)
        with self.assertRaises(figures.FigureError):
            figures.mean(time, time, 0.5, 1.5)

    def test_too_short(self):
        with self.assertRaises(figures.FigureError):
            figures.crossings(np.array([0.0]), np.array([1.0]), 0.5, True)


VOC = 1.1
RELEASE = 0.060
SAMPLES = (0.300, 0.620, 0.940)
GAP = 3e-6
MC_DELAY = 5e-6
HOLD_LEAKS = (-100e-15, 60e-15)
# VH follows the cell through the comparator inputs
COUPLING = 6e-3


def whole_run():
    """Three divide-by-8 samples with every figure known in advance."""
    mc_falls = [sample + GAP + MC_DELAY for sample in SAMPLES]
    releases = [mc_falls[1] + 4e-3, mc_falls[2] + 6e-3]
    mc_open = [(RELEASE, mc_falls[0])] + [(fall + 0.22, fall + 0.32) for fall in mc_falls[:2]]
    # CMP_H trips every 8 ms while tracking
    trips = [(start, start + 3e-3) for fall in mc_falls[:2]
             for start in np.arange(fall + 12e-3, fall + 0.215, 8e-3)]
    edges = [RELEASE, *SAMPLES, *mc_falls, *releases, 0.8, 0.81,
             *(sample - 0.02 for sample in SAMPLES), *np.ravel(trips)]
    time = dense(*edges, *(sample + GAP for sample in SAMPLES))
    vdd = np.full_like(time, 0.75)
    mc = pulses(time, mc_open, 0.75)
    p1 = pulses(time, [(sample - 0.02, sample) for sample in SAMPLES], 0.75)
    p2 = 0.75 - pulses(time, [(sample - 0.02, sample + GAP) for sample in SAMPLES], 0.75)

    # 1% above 0.7 V_OC outside MC, V_OC within it, one dip to 0.65 V while tracking
    tracking = 0.7 * VOC * 1.01
    vcell = np.where(mc > 0.375, VOC, tracking)
    vcell = np.where((time > 0.7) & (time < 0.7 + 20e-6), 0.65, vcell)

    vd = pulses(time, [(RELEASE, 0.8), (0.81, 1.2)], 0.75)
    # VH leaks away after the first share and creeps up after the second
    vh = np.full_like(time, 0.6895 * VOC * 0.995)
    for (shared, next_sample), leak in zip(zip(SAMPLES, SAMPLES[1:]), HOLD_LEAKS):
        held = (time >= shared + GAP) & (time < next_sample + GAP)
        since = np.minimum(time, next_sample - 0.02) - (shared + GAP)
        vh = np.where(held, vh + leak / 40e-12 * since, vh)
    vh = vh + COUPLING * (vcell - tracking)
    setq = pulses(time, [(fall - 0.1, release) for fall, release in zip(mc_falls[1:], releases)]
                  + trips, 0.75)
    ictl = np.where(time < SAMPLES[1], 50e-9, 150e-9)
    ictl = np.where(time >= SAMPLES[2], 50e-9, ictl)
    # SW2 takes 2 uA from the cell pin while tracking, of which all but 60 nA reaches the storage
    tracking_span = (time >= SAMPLES[1]) & (time < SAMPLES[2])
    iswitch = np.where(tracking_span, 2000e-9, 0.0)
    istore = np.where(tracking_span, 1940e-9, 0.0)
    icmph = np.full_like(time, 10e-9)
    icmpl = np.where((time >= SAMPLES[1]) & (time < SAMPLES[2]), 20e-9, 5e-9)
    return {"time": time, "vdd": vdd, "vcell": vcell, "vh": vh, "mc": mc, "p1": p1, "p2": p2,
            "vd": vd, "setq": setq, "q": np.zeros_like(time), "ictl": ictl,
            "iswitch": iswitch, "istore": istore, "icmph": icmph, "icmpl": icmpl}


def trip_releases():
    """Releases of CMP_H in whole_run() after the first and after the second sample."""
    mc_falls = [sample + GAP + MC_DELAY for sample in SAMPLES]
    return [[start + 3e-3 for start in np.arange(fall + 12e-3, fall + 0.215, 8e-3)]
            for fall in mc_falls[:2]]


def bump(time, at, size):
    """A relative step of VH of size, 1 ms wide, centred on at."""
    return 1 + size * (np.abs(time - at) < 0.5e-3)


class SystemFigures(unittest.TestCase):

    def setUp(self):
        self.wave = whole_run()

    def test_known_answer(self):
        got = dict(system.measure_system(self.wave, VOC))
        self.assertAlmostEqual(got["vcell_err_pct"], 1.0, delta=0.02)
        self.assertAlmostEqual(got["ictl_na"], 210.0, delta=0.5)
        self.assertAlmostEqual(got["ivdd_na"], 150.0, delta=0.5)
        self.assertAlmostEqual(got["first_vh_err_pct"], -0.5, delta=0.01)
        self.assertAlmostEqual(got["vh_err_pct"], -0.566, delta=0.01)
        self.assertAlmostEqual(got["p1p2_gap_us"], GAP * 1e6, delta=0.2)
        self.assertAlmostEqual(got["mc_after_p2_us"], MC_DELAY * 1e6, delta=0.2)
        self.assertAlmostEqual(got["vcell_min_v"], 0.65, delta=1e-6)
        self.assertEqual(got["vd_falls"], 1)

    def test_first_held_value_waits_for_the_window(self):
        # VH reads 1% high until the cell reaches the window, 12 ms after MC falls
        time = self.wave["time"]
        mc_fall = SAMPLES[0] + GAP + MC_DELAY
        self.wave["vh"] = self.wave["vh"] * np.where(
            (time > SAMPLES[0]) & (time < mc_fall + 10e-3), 1.01, 1.0)
        got = dict(system.measure_system(self.wave, VOC))
        self.assertAlmostEqual(got["first_vh_err_pct"], -0.5, delta=0.01)

    def test_worst_held_error_either_order(self):
        after_first, after_second = trip_releases()
        time = self.wave["time"]
        base = self.wave["vh"].copy()
        cases = (((-0.009, 0.015), after_first[3]), ((0.015, -0.009), after_second[-2]),
                 ((0.025, -0.009), after_first[3]))
        for (first, second), worst in cases:
            self.wave["vh"] = base * bump(time, after_first[3], first) \
                * bump(time, after_second[-2], second)
            size = first if worst == after_first[3] else second
            expected = 100 * (np.interp(worst, time, base) * (1 + size) / (0.6895 * VOC) - 1)
            got = dict(system.measure_system(self.wave, VOC))
            self.assertAlmostEqual(got["vh_err_pct"], expected, delta=0.005)
            self.assertGreater(abs(expected), 1.3)

    def test_held_error_of_the_third_sample(self):
        # the release after the third sample is read too
        release = SAMPLES[2] + GAP + MC_DELAY + 6e-3
        self.wave["vh"] = self.wave["vh"] * bump(self.wave["time"], release, 0.02)
        got = dict(system.measure_system(self.wave, VOC))
        self.assertAlmostEqual(got["vh_err_pct"], 1.49, delta=0.02)

    def test_held_error_needs_releases(self):
        with self.assertRaises(figures.FigureError):
            system.worst_held_error(self.wave, VOC, [], SAMPLES)

    def test_controller_current_sign_of_storage(self):
        self.wave["istore"] = -self.wave["istore"]
        got = dict(system.measure_system(self.wave, VOC))
        self.assertAlmostEqual(got["ictl_na"], 4090.0, delta=1.0)

    def test_comparators_current(self):
        got = dict(system.measure_system(self.wave, VOC))
        self.assertAlmostEqual(got["comparators_na"], 30.0, delta=0.1)

    def test_hold_droop_both_signs(self):
        got = system.measure_system(self.wave, VOC)
        leaks = [value for name, value in got if name == "vh_leak_fa"]
        droops = [value for name, value in got if name == "vh_droop_mv"]
        np.testing.assert_allclose(leaks, [-100.0, 60.0], rtol=0.01)
        held = [later - 0.02 - 10e-6 - (sample + GAP + 2e-3)
                for sample, later in zip(SAMPLES, SAMPLES[1:])]
        expected = [1e3 * leak / 40e-12 * span for leak, span in zip(HOLD_LEAKS, held)]
        np.testing.assert_allclose(droops, expected, rtol=0.01)

    def test_hold_droop_needs_trips(self):
        self.wave["setq"] = np.zeros_like(self.wave["time"])
        with self.assertRaises(figures.FigureError):
            system.measure_system(self.wave, VOC)

    def test_both_falls_printed(self):
        falls = [value for name, value in system.measure_system(self.wave, VOC)
                 if name == "fall_ms"]
        self.assertEqual(len(falls), 2)
        self.assertAlmostEqual(falls[0], 4.0, delta=0.01)
        self.assertAlmostEqual(falls[1], 6.0, delta=0.01)

    def test_sample_periods(self):
        periods = [value for name, value in system.measure_system(self.wave, VOC)
                   if name == "sample_period_ms"]
        np.testing.assert_allclose(periods, [320.0], atol=1e-3)

    def test_startup(self):
        got = dict(system.measure_startup(self.wave, VOC))
        self.assertAlmostEqual(got["first_sample_periods"], (0.300 - 1e-3) / 0.32, places=4)

    def test_dark_start_ignored(self):
        dark = self.wave["time"] < 0.05
        self.wave["vdd"] = np.where(dark, 0.05, self.wave["vdd"])
        self.wave["vd"] = np.where(self.wave["time"] < 0.001, 0.0, self.wave["vd"])
        self.wave["vd"] = np.where((self.wave["time"] > 0.001) & dark, 0.04, self.wave["vd"])
        self.wave["p1"] = np.where((self.wave["time"] > 0.002) & (self.wave["time"] < 0.003),
                                   0.05, self.wave["p1"])
        got = dict(system.measure_system(self.wave, VOC))
        self.assertAlmostEqual(got["first_vh_err_pct"], -0.5, delta=0.01)
        periods = [value for name, value in system.measure_system(self.wave, VOC)
                   if name == "sample_period_ms"]
        np.testing.assert_allclose(periods, [320.0], atol=1e-3)

    def test_complete_waits_for_two_periods(self):
        names = ["time"] + list(system.KEEP.values())
        rows = np.column_stack([self.wave["time"]] + [self.wave[key] for key in system.KEEP])
        check = system.complete("system")
        self.assertFalse(check(names, rows[self.wave["time"] < 0.95]))
        self.assertTrue(check(names, rows))
        self.assertTrue(system.complete("startup")(names, rows[self.wave["time"] < 0.34]))

    def test_two_samples_fail(self):
        self.wave["p1"][self.wave["time"] > 0.9] = 0.75
        with self.assertRaises(figures.FigureError):
            system.measure_system(self.wave, VOC)

    def test_no_release_fails(self):
        self.wave["vd"][:] = 0.0
        with self.assertRaises(figures.FigureError):
            system.measure_system(self.wave, VOC)

    def test_nan_fails(self):
        self.wave["vcell"][1000] = np.nan
        with self.assertRaises(figures.FigureError):
            system.measure_system(self.wave, VOC)


def write_raw(path, names, rows, cut=0):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(body[:len(body) - cut] if cut else body)


class RawFile(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "run.raw")
        self.names = ["time", "v(a)", "v(b)"]
        self.rows = [[0.0, 1.0, 2.0], [1e-3, 1.5, 2.5], [2e-3, np.nan, 3.0]]

    def tearDown(self):
        self.folder.cleanup()

    def test_read_and_select(self):
        write_raw(self.path, self.names, self.rows)
        names, rows = rawfile.read(self.path, ["time", "v(b)"])
        self.assertEqual(names, ["time", "v(b)"])
        np.testing.assert_array_equal(rows[:, 1], [2.0, 2.5, 3.0])
        self.assertEqual(rawfile.last_finite(rawfile.read(self.path)[1]), 1)

    def test_cut_short(self):
        write_raw(self.path, self.names, self.rows, cut=12)
        _, rows = rawfile.read(self.path)
        self.assertEqual(rows.shape, (2, 3))

    def test_missing_file(self):
        with self.assertRaises(FileNotFoundError):
            rawfile.read(os.path.join(self.folder.name, "absent.raw"))

    def test_garbled_header(self):
        with open(self.path, "wb") as handle:
            handle.write(b"Title: test\nVariables:\n\t0\ttime\ttime\n")
        with self.assertRaises(rawfile.RawError):
            rawfile.read(self.path)

    def test_wrong_count(self):
        write_raw(self.path, self.names, self.rows)
        with open(self.path, "rb") as handle:
            data = handle.read().replace(b"No. Variables: 3", b"No. Variables: 4")
        with open(self.path, "wb") as handle:
            handle.write(data)
        with self.assertRaises(rawfile.RawError):
            rawfile.read(self.path)

    def test_unknown_name(self):
        write_raw(self.path, self.names, self.rows)
        with self.assertRaises(rawfile.RawError):
            rawfile.read(self.path, ["v(c)"])


class Watch(unittest.TestCase):
    """The logic watch of the whole-circuit runs, on short synthetic records."""

    EDGES = [0.020, 0.040]

    def setUp(self):
        self.watch = system.StateWatch(["ready", "count_0"], self.EDGES)
        self.times = np.array([0.0100, 0.0150, 0.0200, 0.0200001, 0.0250, 0.0300])
        # vdd, vd, setq, clrq, q, ready, count_0
        self.rows = np.tile([0.75, 0.75, 0.0, 0.0, 0.0, 0.75, 0.0], (len(self.times), 1))

    def test_quiet(self):
        self.assertIsNone(self.watch.scan(self.times, self.rows))

    def test_flop_at_edge(self):
        self.rows[3:, 6] = 0.75
        self.assertIsNone(self.watch.scan(self.times, self.rows))

    def test_flop_off_edge(self):
        self.rows[4:, 6] = 0.75
        self.assertEqual(self.watch.scan(self.times, self.rows), 4)

    def test_flop_in_reset(self):
        self.rows[4:, 1] = 0.0
        self.rows[4:, 5] = 0.0
        self.assertIsNone(self.watch.scan(self.times, self.rows))

    def test_flop_rises_in_reset(self):
        self.rows[:, 1] = 0.0
        self.rows[4:, 6] = 0.75
        self.assertEqual(self.watch.scan(self.times, self.rows), 4)
        self.assertEqual(self.watch.reason, "flip-flop")

    def test_flop_rises_with_vd(self):
        # ready rises in the step in which VD rises, away from a clock edge
        self.rows[:4, 1] = 0.0
        self.rows[:4, 5] = 0.0
        self.assertEqual(self.watch.scan(self.times, self.rows), 4)

    def test_flop_rises_at_edge_in_reset(self):
        # the DIV8 synchroniser has no reset and loads at every edge
        self.rows[:, 1] = 0.0
        self.rows[3:, 6] = 0.75
        self.assertIsNone(self.watch.scan(self.times, self.rows))

    def test_ready_falls_alone(self):
        self.rows[4:, 5] = 0.0
        self.rows[4:, 6] = 0.0
        self.assertEqual(self.watch.scan(self.times, self.rows), 4)

    def test_counter_follows_ready(self):
        self.rows[3:, 5] = 0.0
        self.rows[:, 6] = 0.75
        self.rows[4:, 6] = 0.0
        self.assertIsNone(self.watch.scan(self.times, self.rows))

    def test_latch_set_by_setq(self):
        self.rows[1:, 2] = 0.75
        self.rows[2:, 4] = 0.75
        self.assertIsNone(self.watch.scan(self.times, self.rows))

    def test_latch_set_without_setq(self):
        self.rows[2:, 4] = 0.75
        self.assertEqual(self.watch.scan(self.times, self.rows), 2)

    def test_latch_cleared_without_clrq(self):
        self.rows[:, 4] = 0.75
        self.rows[1:, 2] = 0.75
        self.rows[4:, 4] = 0.0
        self.assertEqual(self.watch.scan(self.times, self.rows), 4)

    def test_latch_set_just_ahead_of_setq(self):
        times = np.array([0.0, 10e-6, 11e-6, 20e-6, 200e-6])
        rows = np.tile([0.75, 0.75, 0.0, 0.0, 0.0, 0.75, 0.0], (len(times), 1))
        rows[1:, 4] = 0.75
        rows[3:, 2] = 0.75
        self.assertIsNone(self.watch.scan(times, rows))

    def test_latch_waits_for_its_cause(self):
        self.rows[5, 4] = 0.75
        self.assertIsNone(self.watch.scan(self.times, self.rows))
        later = np.array([0.0302, 0.0310])
        self.assertEqual(self.watch.scan(later, np.tile(self.rows[5], (2, 1))), 5)

    def test_latch_between_rails(self):
        times = np.array([0.0, 1e-6, 2e-6, 4e-6, 9e-6, 12e-6])
        rows = np.tile([0.75, 0.75, 0.0, 0.0, 0.0, 0.75, 0.0], (len(times), 1))
        rows[2:, 4] = 0.375
        self.assertEqual(self.watch.scan(times, rows), 2)
        self.assertEqual(self.watch.reason, "latch between rails")

    def test_latch_passing_through(self):
        times = np.array([0.0, 1e-6, 2e-6, 3e-6, 9e-6])
        rows = np.tile([0.75, 0.75, 0.75, 0.0, 0.0, 0.75, 0.0], (len(times), 1))
        rows[2, 4] = 0.375
        rows[3:, 4] = 0.75
        self.assertIsNone(self.watch.scan(times, rows))

    def test_restart_between_rails(self):
        times = np.array([0.0, 2e-9, 1e-6, 2e-6, 30e-6])
        rows = np.tile([0.75, 0.75, 0.0, 0.0, 0.0, 0.75, 0.0], (len(times), 1))
        rows[0, 4] = 0.4
        rows[2:, 2] = 0.75
        rows[2:, 4] = 0.75
        self.watch.rewind(times[0], rows[0])
        self.assertIsNone(self.watch.scan(times, rows))

    def test_restart_between_rails_judged_once_settled(self):
        times = np.array([0.0, 2e-9, 1e-6, 2e-6, 300e-6])
        rows = np.tile([0.75, 0.75, 0.0, 0.0, 0.0, 0.75, 0.0], (len(times), 1))
        rows[0, 4] = 0.4
        rows[3:, 4] = 0.75
        self.watch.rewind(times[0], rows[0])
        self.assertEqual(self.watch.scan(times, rows), 3)
        self.assertEqual(self.watch.reason, "latch")

    def test_restart_at_rail_judged(self):
        times = np.array([0.0, 2e-9, 300e-6])
        rows = np.tile([0.75, 0.75, 0.0, 0.0, 0.75, 0.75, 0.0], (len(times), 1))
        rows[1:, 4] = 0.0
        self.watch.rewind(times[0], rows[0])
        self.assertEqual(self.watch.scan(times, rows), 1)

    def test_continues_across_calls(self):
        self.rows[4:, 6] = 0.75
        self.assertIsNone(self.watch.scan(self.times[:4], self.rows[:4]))
        self.assertEqual(self.watch.scan(self.times[4:], self.rows[4:]), 4)

    def test_rewind(self):
        self.watch.rewind(0.0250, self.rows[4])
        later = self.rows[4:].copy()
        later[1:, 6] = 0.75
        self.assertEqual(self.watch.scan(self.times[4:], later), 1)

    def test_wrong_columns(self):
        with self.assertRaises(ValueError):
            self.watch.scan(self.times, self.rows[:, :5])


class CounterWatch(unittest.TestCase):
    """The counter rule of the watch: one step, or back to zero, across each rising edge."""

    EDGES = [0.020, 0.040, 0.060]
    FLOPS = ["ready"] + [f"count_{bit}" for bit in range(7)]

    def setUp(self):
        self.watch = system.StateWatch(self.FLOPS, self.EDGES)
        self.times = np.array([0.015, 0.020, 0.0200001, 0.025, 0.040, 0.0400001, 0.045,
                               0.060, 0.0600001, 0.065])

    def record(self, counts, vd=None):
        """Rows for counts given before the first edge, after it, after the second, third."""
        rows = np.zeros((len(self.times), 5 + len(self.FLOPS)))
        rows[:, 0] = rows[:, 1] = rows[:, 5] = 0.75
        if vd is not None:
            rows[:, 1] = vd
        steps = [0, 0, 1, 1, 1, 2, 2, 2, 3, 3]
        for row, step in enumerate(steps):
            for bit in range(7):
                rows[row, 6 + bit] = 0.75 * ((counts[step] >> bit) & 1)
        return rows

    def test_counts_up(self):
        self.assertIsNone(self.watch.scan(self.times, self.record([8, 9, 10, 11])))

    def test_wraps_to_zero(self):
        self.assertIsNone(self.watch.scan(self.times, self.record([126, 127, 0, 1])))

    def test_short_period_to_zero(self):
        self.assertIsNone(self.watch.scan(self.times, self.record([14, 15, 0, 1])))

    def test_skip_caught_before_its_edge(self):
        # 8 to 11 at the second edge: restart from the last settled row before it
        self.assertEqual(self.watch.scan(self.times, self.record([7, 8, 11, 12])), 4)
        self.assertEqual(self.watch.reason, "counter")

    def test_bit_kept_caught(self):
        self.assertEqual(self.watch.scan(self.times, self.record([1, 3, 4, 5])), 1)

    def test_step_back_caught(self):
        self.assertEqual(self.watch.scan(self.times, self.record([5, 6, 5, 6])), 4)

    def test_first_of_two_caught(self):
        self.assertEqual(self.watch.scan(self.times, self.record([3, 5, 7, 8])), 1)

    def test_reset_not_judged(self):
        self.assertIsNone(self.watch.scan(self.times, self.record([40, 41, 3, 4], vd=0.0)))

    def test_across_calls(self):
        rows = self.record([7, 8, 11, 12])
        self.assertIsNone(self.watch.scan(self.times[:4], rows[:4]))
        self.assertEqual(self.watch.scan(self.times[4:], rows[4:]), 4)


class SegmentPlan(unittest.TestCase):
    """Where the whole-circuit runner ends a segment and with which options."""

    def setUp(self):
        self.settings = restart.Settings(tstop=0.1, edges=(0.02, 0.04, 0.06, 0.08, 0.1))

    def test_stops_ahead_of_the_edge(self):
        mode, until = restart.plan(self.settings, 0.0, "plain")
        self.assertEqual(mode, "plain")
        self.assertAlmostEqual(until, 0.02 - 1e-6, delta=1e-12)

    def test_edge_runs_with_rescue_options(self):
        mode, until = restart.plan(self.settings, 0.02 - 1e-6, "plain")
        self.assertEqual(mode, "edge")
        self.assertAlmostEqual(until, 0.02 + 50e-6, delta=1e-12)

    def test_rescue_is_short(self):
        mode, until = restart.plan(self.settings, 0.025, "rescue")
        self.assertEqual(mode, "rescue")
        self.assertAlmostEqual(until, 0.026, delta=1e-12)

    def test_dense_keeps_its_mode(self):
        self.assertEqual(restart.plan(self.settings, 0.0301, "dense")[0], "dense")

    def test_never_past_the_end(self):
        self.assertLessEqual(restart.plan(self.settings, 0.0999995, "plain")[1], 0.1)


if __name__ == "__main__":
    unittest.main()


def test_command_cpu_time_counts_up():
    first = figures.command_cpu_min()
    sum(range(2_000_000))
    assert 0 <= first < figures.command_cpu_min()
