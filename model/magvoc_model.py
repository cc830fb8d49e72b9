"""magvoc in the time domain: the cell, the sample and the window, from block parameters.

The cell node integrates the cell current less the controller's load and, while Q and RUN are
high, SW2's current. Every period opens the load path for five clocks (ten after a reset), the
cell settles towards V_OC, and the last of those clocks samples the tap onto the hold. Between
samples the two comparators keep the cell between VH and VH / t970, each firing after its own
offset and delay, and VH droops with the hold leakage.
"""

import json
import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, minimize_scalar

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SHARE_RATIO = 0.6895
TARGET_RATIO = 0.7


class ParameterError(ValueError):
    pass


@dataclass
class Parameters:
    # bench cell
    voc: float
    isc: float
    c_cell: float
    slope: float
    # controller load on the cell node, at 0.7 V_OC and at V_OC
    load_track: float
    load_open: float
    # sampler: VH = share_gain * T985 at the end of P1, T985 = tap985 * cell
    tap985: float
    share_gain: float
    c_hold: float
    leak: float
    # window: CMP_L fires at VH + low_offset, CMP_H at t970 * cell = VH + high_offset
    tap970: float
    low_offset: float
    low_delay: float
    high_offset: float
    high_delay: float
    # SW2's current against the cell voltage, storage at vsto
    sw2_cell: tuple
    sw2_current: tuple
    vsto: float
    temp_c: float
    clock: float = 20e-3

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in ("sw2_cell", "sw2_current"):
                values = np.asarray(value, dtype=float)
                if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
                    raise ParameterError(f"{item.name}: needs two or more finite values")
                setattr(self, item.name, tuple(float(value) for value in values))
                continue
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{item.name}: not a finite number ({value!r})")
        if len(self.sw2_cell) != len(self.sw2_current):
            raise ParameterError("sw2_cell and sw2_current differ in length")
        if np.any(np.diff(self.sw2_cell) <= 0):
            raise ParameterError("sw2_cell must rise")
        for name in ("voc", "isc", "c_cell", "slope", "c_hold", "tap985", "tap970", "clock"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name}: must be positive")

    @classmethod
    def load(cls, path):
        try:
            values = json.loads(open(path).read())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"{path}: {error}") from error
        names = {item.name for item in fields(cls)}
        unknown = set(values) - names
        if unknown:
            raise ParameterError(f"{path}: unknown parameters {sorted(unknown)}")
        try:
            return cls(**values)
        except TypeError as error:
            raise ParameterError(f"{path}: {error}") from error


class Model:
    def __init__(self, parameters, seed=1):
        self.p = parameters
        self.random = np.random.default_rng(seed)

    # cell and loads

    def cell_current(self, v):
        p = self.p
        saturation = p.isc / math.expm1(p.slope)
        return p.isc - saturation * np.expm1(p.slope * v / p.voc)

    def load(self, v):
        p = self.p
        low = TARGET_RATIO * p.voc
        return p.load_track + (p.load_open - p.load_track) * (v - low) / (p.voc - low)

    def sw2(self, v):
        return float(np.interp(v, self.p.sw2_cell, self.p.sw2_current))

    def slope_of(self, on):
        c_cell = self.p.c_cell
        if on:
            return lambda t, v: [(self.cell_current(v[0]) - self.load(v[0]) - self.sw2(v[0]))
                                 / c_cell]
        return lambda t, v: [(self.cell_current(v[0]) - self.load(v[0])) / c_cell]

    def mpp_power(self):
        p = self.p
        best = minimize_scalar(lambda v: -v * self.cell_current(v), bounds=(0.3 * p.voc, p.voc),
                               method="bounded", options={"xatol": 1e-9})
        return -best.fun

    # phases

    def open_load(self, t0, v0, duration):
        """The cell with the load path open, and the sample at its end."""
        run = solve_ivp(self.slope_of(False), (t0, t0 + duration), [v0], max_step=1e-3,
                        rtol=1e-9, atol=1e-12)
        v_end = float(run.y[0, -1])
        noise = math.sqrt(BOLTZMANN * (self.p.temp_c + KELVIN) / self.p.c_hold)
        held = self.p.share_gain * self.p.tap985 * v_end + noise * self.random.standard_normal()
        return run.t, run.y[0], held

    def track(self, t0, v0, duration, held, q=True):
        """The window from the end of MC, Q set by the open cell, for duration seconds."""
        p = self.p
        t_end = t0 + duration
        times, volts = [np.array([t0])], [np.array([v0])]
        t, v = t0, v0
        droop = p.leak / p.c_hold

        while t < t_end:
            vh = held - droop * (t - t0)
            if q:
                level = vh + p.low_offset
                direction, delay = -1, p.low_delay
            else:
                level = (vh + p.high_offset) / p.tap970
                direction, delay = 1, p.high_delay

            def crossing(_, state, level=level):
                return state[0] - level
            crossing.terminal = True
            crossing.direction = direction

            run = solve_ivp(self.slope_of(q), (t, t_end), [v], events=crossing, max_step=1e-4,
                            rtol=1e-9, atol=1e-12)
            times.append(run.t[1:])
            volts.append(run.y[0, 1:])
            t, v = float(run.t[-1]), float(run.y[0, -1])
            if run.status != 1:
                break

            # the comparator fires a delay after the crossing
            run = solve_ivp(self.slope_of(q), (t, min(t + max(delay, 0.0), t_end)), [v],
                            max_step=1e-5, rtol=1e-9, atol=1e-12)
            times.append(run.t[1:])
            volts.append(run.y[0, 1:])
            t, v = float(run.t[-1]), float(run.y[0, -1])
            q = not q

        return np.concatenate(times), np.concatenate(volts), held - droop * (t_end - t0)

    def run(self, periods, period_clocks, mc_clocks=5, first_mc_clocks=10):
        """From a dark cell: the first open load, then periods more, as time, cell voltage,
        an open-load flag and the held value after each sample."""
        p = self.p
        time, volts, mc = [], [], []
        t, v = 0.0, 0.0
        samples = []
        for index in range(periods + 1):
            clocks = first_mc_clocks if index == 0 else mc_clocks
            t_open, v_open, held = self.open_load(t, v, clocks * p.clock)
            time.append(t_open)
            volts.append(v_open)
            mc.append(np.ones_like(t_open))
            samples.append((float(t_open[-1]), held))
            t, v = float(t_open[-1]), float(v_open[-1])

            tracking = (period_clocks - clocks) * p.clock
            t_track, v_track, _ = self.track(t, v, tracking, held)
            time.append(t_track[1:])
            volts.append(v_track[1:])
            mc.append(np.zeros(len(t_track) - 1))
            t, v = float(t_track[-1]), float(v_track[-1])
        return np.concatenate(time), np.concatenate(volts), np.concatenate(mc), samples


def time_mean(time, signal, weight, start, end):
    """Mean of signal over [start, end] where weight is 1, trapezoidal on the given points."""
    kept = (time >= start) & (time <= end)
    t, s, w = time[kept], signal[kept], weight[kept]
    if t.size < 2:
        raise ValueError("no points in the window")
    dt = np.diff(t)
    mid_w = 0.5 * (w[1:] + w[:-1])
    area = np.sum(dt * mid_w)
    if area <= 0:
        raise ValueError("the window holds no weighted time")
    return float(np.sum(dt * mid_w * 0.5 * (s[1:] + s[:-1])) / area)


def cell_error_pct(model, divide_by_8=16, windows=2):
    """Mean cell voltage outside MC over two divide-by-8 periods after the first sample,
    against 0.7 V_OC, as the system bench reads it."""
    time, volts, mc, samples = model.run(windows, divide_by_8)
    first = samples[0][0]
    end = first + windows * divide_by_8 * model.p.clock
    mean = time_mean(time, volts, 1.0 - mc, first, end)
    return 100 * (mean / (TARGET_RATIO * model.p.voc) - 1), samples


def tracking_efficiency_pct(model, periods=2, period_clocks=128):
    """Cell power against its maximum over whole 128-clock periods after the first one."""
    time, volts, mc, samples = model.run(periods, period_clocks)
    start = samples[1][0] - 5 * model.p.clock
    end = start + periods * period_clocks * model.p.clock
    power = volts * model.cell_current(volts)
    mean = time_mean(time, power, np.ones_like(time), start, min(end, time[-1]))
    return 100 * mean / model.mpp_power()


def slope_for_mpp(ratio):
    """The cell slope V_OC / (n V_T) that puts the maximum power point at ratio V_OC."""
    def condition(slope):
        # d(v I) / dv = 0 with v = ratio V_OC, in units of I_sc
        x = slope * ratio
        saturation = 1 / math.expm1(slope)
        return 1 - saturation * math.expm1(x) - saturation * x * math.exp(x)
    return brentq(condition, 1.0, 40.0)
