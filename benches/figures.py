"""Figures of the whole-circuit runs, from waveforms on a non-uniform time grid."""

import resource
import sys

import numpy as np


class FigureError(ValueError):
    pass


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise FigureError("a waveform needs at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise FigureError("time must be finite and non-decreasing")
    checked = []
    for signal in signals:
        signal = np.broadcast_to(np.asarray(signal, dtype=float), time.shape)
        if not np.all(np.isfinite(signal)):
            raise FigureError("a waveform holds a value that is not finite")
        checked.append(signal)
    return time, checked


def crossings(time, signal, level, rising):
    """Times at which signal crosses level (a number or a waveform), linearly interpolated."""
    time, (signal, level) = _check(time, signal, level)
    above = signal - level
    if rising:
        edges = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0))
    else:
        edges = np.flatnonzero((above[:-1] > 0) & (above[1:] <= 0))
    span = above[edges + 1] - above[edges]
    fraction = -above[edges] / span
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def first_after(times, start):
    later = np.asarray(times)[np.asarray(times) > start]
    if later.size == 0:
        raise FigureError(f"no event after {start:.6g} s")
    return float(later[0])


def value_at(time, signal, when):
    time, (signal,) = _check(time, signal)
    if not time[0] <= when <= time[-1]:
        raise FigureError(f"{when:.6g} s is outside the run")
    return float(np.interp(when, time, signal))


def _window(time, signals, start, end):
    """The points within [start, end], with interpolated end points."""
    if not time[0] <= start < end <= time[-1]:
        raise FigureError(f"the window {start:.6g} to {end:.6g} s is outside the run")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    return grid, [np.interp(grid, time, signal) for signal in signals]


def integral(time, signal, start, end):
    time, (signal,) = _check(time, signal)
    grid, (values,) = _window(time, [signal], start, end)
    return float(np.trapezoid(values, grid))


def mean(time, signal, start, end):
    return integral(time, signal, start, end) / (end - start)


def mean_where(time, signal, weight, start, end):
    """Mean of signal over the time in [start, end] where weight (0 to 1) is one."""
    time, (signal, weight) = _check(time, signal, weight)
    grid, (values, weights) = _window(time, [signal, weight], start, end)
    weighted = np.trapezoid(values * weights, grid)
    total = np.trapezoid(weights, grid)
    if total <= 0:
        raise FigureError("the weight is zero over the whole window")
    return float(weighted / total)


def minimum(time, signal, start, end):
    time, (signal,) = _check(time, signal)
    grid, (values,) = _window(time, [signal], start, end)
    return float(values.min())


def drift(time, signal, events, start, end):
    """Slope of signal read at the events within [start, end], fitted by least squares, and
    the slope's standard error."""
    time, (signal,) = _check(time, signal)
    events = np.asarray(events, dtype=float)
    events = events[(events >= start) & (events <= end)]
    if events.size < 3:
        raise FigureError(f"{events.size} events from {start:.6g} to {end:.6g} s, three needed")
    values = np.interp(events, time, signal)
    offset = events - events.mean()
    slope = float(offset @ (values - values.mean()) / (offset @ offset))
    residual = values - values.mean() - slope * offset
    error = float(np.sqrt(residual @ residual / (events.size - 2) / (offset @ offset)))
    return slope, error


def print_figures(measure, *args):
    """Print each figure of measure(*args) as name = value; the exit status of the bench."""
    try:
        values = measure(*args)
    except FigureError as error:
        print(f"no figures: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


def command_cpu_min():
    """CPU time of this command and every process it has waited for, in minutes."""
    cpu = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        cpu += usage.ru_utime + usage.ru_stime
    return cpu / 60
