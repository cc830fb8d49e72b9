"""Tests of the lights-off figures (benches/lights_off.py)."""

import contextlib
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import figures  # noqa: E402
import lights_off  # noqa: E402
import restart  # noqa: E402

EDGE = 1e-6
STORAGE = 0.6
READY = 0.08
DARK = 0.08005
SAMPLES = (0.28, 0.50)
DUMP = 3e-3
BELOW = SAMPLES[0] + DUMP + 0.005 / 0.4


def ramp(time, start, end, low, high):
    """low before start, high after end, straight between."""
    return low + (high - low) * np.clip((time - start) / (end - start), 0, 1)


def cell(time):
    """1.0 V at the light-off, 0.8 V at the first sample, dumped to 0.605 V, then 0.4 V/s down."""
    falling = 1.0 - 0.2 * (time - DARK) / (SAMPLES[0] - DARK)
    dumped = 0.605 - 0.4 * (time - SAMPLES[0] - DUMP)
    dump = ramp(time, SAMPLES[0], SAMPLES[0] + DUMP, 0.8, 0.605)
    return np.where(time < SAMPLES[0], falling,
                    np.where(time < SAMPLES[0] + DUMP, dump, dumped))


def rail(time, intervals):
    value = np.zeros_like(time)
    for start, end in intervals:
        value = np.maximum(value, ramp(time, start, start + EDGE, 0, 1)
                           * ramp(time, end, end + EDGE, 1, 0))
    return value


def case(before=0.3e-9, after=2e-9, vd_fall=None, samples=SAMPLES, stop=0.56):
    """A run with known figures: the cell falls below the storage at BELOW."""
    grid = [np.arange(0.0, stop, 50e-6)]
    events = [READY, DARK, BELOW, samples[0] + DUMP, *samples]
    for event in events + ([] if vd_fall is None else [vd_fall]):
        grid.append(event + np.linspace(-5 * EDGE, 5 * EDGE, 41))
    time = np.unique(np.concatenate(grid))
    time = time[(time >= 0) & (time < stop)]

    vdd = np.where(time < READY, 0.9, cell(time))
    p1 = rail(time, [(sample - 20e-3, sample) for sample in samples])
    starts = [0.0] + [sample + 2e-6 for sample in samples]
    ends = [sample - 20e-3 for sample in samples] + [stop]
    p2 = rail(time, list(zip(starts, ends)))
    on = rail(time, [(samples[0] + 5e-6, samples[0] + 0.12)]
              + ([(samples[1] + 5e-6, stop)] if len(samples) > 1 else []))
    vd = np.ones_like(time) if vd_fall is None else 1.0 - rail(time, [(vd_fall, stop)])
    ready = rail(time, [(READY, stop)])

    istore = np.full_like(time, before)
    istore[(time > samples[0]) & (time < samples[0] + DUMP)] = -50e-6
    istore[time >= BELOW] = after
    return {
        "time": time,
        "vcell": cell(time) * (time >= READY) + 0.9 * (time < READY),
        "vdd": vdd,
        "vsto": np.full_like(time, STORAGE),
        "vh": 0.6895 * np.full_like(time, 0.8),
        "p1": p1 * vdd,
        "p2": p2 * vdd,
        "vd": vd * vdd,
        "on": on * vdd,
        "ready": ready * vdd,
        "istore": istore,
    }


def figures_of(wave, dark=DARK):
    return dict(lights_off.measure(wave, dark))


class Figures(unittest.TestCase):

    def test_known_answer(self):
        values = figures_of(case())
        self.assertAlmostEqual(values["below_ms"], 1e3 * (BELOW - DARK), delta=0.01)
        self.assertAlmostEqual(values["drain_na"], 2.0, delta=0.01)
        self.assertAlmostEqual(values["sample_v"], 0.8, delta=1e-3)
        self.assertAlmostEqual(values["dark_delay_us"], 49.5, delta=0.1)

    def test_window_ends_after_second_share(self):
        values = figures_of(case())
        end = SAMPLES[1] + 2e-6 + lights_off.AFTER_EVENT
        self.assertAlmostEqual(values["window_ms"], 1e3 * (end - BELOW), delta=0.01)
        self.assertAlmostEqual(values["drain_pc"], 2e3 * (end - BELOW), delta=0.05)

    def test_current_before_the_cell_is_below_not_counted(self):
        values = figures_of(case(before=20e-9, after=0.5e-9))
        self.assertAlmostEqual(values["drain_na"], 0.5, delta=0.005)

    def test_charging_is_negative(self):
        values = figures_of(case(after=-2e-9))
        self.assertAlmostEqual(values["drain_na"], -2.0, delta=0.01)

    def test_dump_into_the_storage(self):
        values = figures_of(case())
        self.assertAlmostEqual(values["dump_nc"], 50e-6 * DUMP * 1e9, delta=0.1)

    def test_on_time(self):
        values = figures_of(case())
        expected = (SAMPLES[0] + 0.12 - BELOW) + (SAMPLES[1] + 2e-6 + lights_off.AFTER_EVENT
                                                   - SAMPLES[1] - 5e-6)
        self.assertAlmostEqual(values["on_ms"], 1e3 * expected, delta=0.02)

    def test_vd_fall_ends_the_window_first(self):
        values = figures_of(case(vd_fall=0.4))
        self.assertAlmostEqual(values["window_ms"], 1e3 * (0.4 + lights_off.AFTER_EVENT - BELOW),
                               delta=0.01)

    def test_second_share_ends_the_window_first(self):
        values = figures_of(case(vd_fall=0.53))
        end = SAMPLES[1] + 2e-6 + lights_off.AFTER_EVENT
        self.assertAlmostEqual(values["window_ms"], 1e3 * (end - BELOW), delta=0.01)


class BadRuns(unittest.TestCase):

    def test_no_sample_after_dark(self):
        with self.assertRaises(figures.FigureError):
            lights_off.measure(case(), 0.51)

    def test_cell_never_below_the_storage(self):
        wave = case()
        wave["vsto"] = np.full_like(wave["time"], 0.2)
        with self.assertRaises(figures.FigureError):
            lights_off.measure(wave, DARK)

    def test_window_never_ends(self):
        with self.assertRaises(figures.FigureError):
            lights_off.measure(case(samples=SAMPLES[:1]), DARK)

    def test_counter_never_released(self):
        wave = case()
        wave["ready"] = np.zeros_like(wave["time"])
        with self.assertRaises(figures.FigureError):
            lights_off.measure(wave, DARK)

    def test_nan_in_the_storage_current(self):
        wave = case()
        wave["istore"][len(wave["time"]) - 100] = np.nan
        with self.assertRaises(figures.FigureError):
            lights_off.measure(wave, DARK)

    def test_missing_column(self):
        names = ["time"] + [name for short, name in lights_off.KEEP.items() if short != "istore"]
        with self.assertRaises(figures.FigureError):
            lights_off.waveform(names, np.zeros((3, len(names))))


class Switch(unittest.TestCase):

    def rows(self, wave, stop):
        kept = wave["time"] <= stop
        names = ["time"] + list(lights_off.KEEP.values())
        columns = [wave["time"][kept]] + [wave[short][kept] for short in lights_off.KEEP]
        return names, np.column_stack(columns)

    def test_dark_after_the_counter_starts(self):
        settings = restart.Settings(tstop=0.8)
        switch = lights_off.LightSwitch(settings)
        wave = case()
        self.assertEqual(settings.params["tdark"], lights_off.NEVER)
        self.assertFalse(switch(*self.rows(wave, 0.07)))
        self.assertEqual(settings.params["tdark"], lights_off.NEVER)
        names, rows = self.rows(wave, 0.08005)
        self.assertFalse(switch(names, rows))
        self.assertEqual(settings.params["tdark"], rows[-1, 0])
        self.assertFalse(switch(*self.rows(wave, 0.2)))
        self.assertEqual(settings.params["tdark"], rows[-1, 0])

    def test_done_only_after_the_window(self):
        settings = restart.Settings(tstop=0.8)
        switch = lights_off.LightSwitch(settings)
        wave = case()
        switch(*self.rows(wave, 0.08005))
        end = SAMPLES[1] + 2e-6 + lights_off.AFTER_EVENT
        self.assertFalse(switch(*self.rows(wave, 0.45)))
        self.assertFalse(switch(*self.rows(wave, end - 1e-3)))
        self.assertTrue(switch(*self.rows(wave, end + 1e-3)))


class Command(unittest.TestCase):
    """The bench's exit status, with the simulation replaced by a known run."""

    def bench(self, ended, wave, stop):
        def run(folder, settings, keep, done=None, watch=None):
            kept = wave["time"] <= stop
            names = ["time"] + list(lights_off.KEEP.values())
            rows = np.column_stack([wave["time"][kept]]
                                   + [wave[short][kept] for short in lights_off.KEEP])
            for cut in (0.07, 0.08005):
                done(names, rows[rows[:, 0] <= cut])
            return restart.Result(names=names, rows=rows, ended=ended)

        output = io.StringIO()
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), \
                mock.patch.object(lights_off.system, "sequencer_flops", return_value=["ready"]), \
                mock.patch.object(lights_off.restart, "run", run), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            code = lights_off.main(["lights_off.py"])
        return code, output.getvalue()

    def test_complete_run(self):
        code, output = self.bench("figures complete", case(), 0.55)
        self.assertEqual(code, 0)
        printed = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
        self.assertAlmostEqual(float(printed["drain_na"]), 2.0, delta=0.01)
        self.assertIn("cpu_min", printed)

    def test_stopped_run_fails(self):
        code, output = self.bench("segment 40 from 0.3 s made no progress (nan)", case(), 0.3)
        self.assertEqual(code, 1)
        self.assertNotIn("drain_na", output)

    def test_run_without_its_window_fails(self):
        code, output = self.bench("end", case(samples=SAMPLES[:1]), 0.55)
        self.assertEqual(code, 1)
        self.assertNotIn("drain_na", output)


if __name__ == "__main__":
    unittest.main()
