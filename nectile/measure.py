# ==============================================================================
# nectile/measure.py  Crossings, windows and averages of waveforms
# ==============================================================================
import numpy as np


class MeasureError(ValueError):
    pass


def check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    return time, value


def crossings(time, value, level, edge="either", start=None, stop=None):
    """Times at which value crosses level, linearly interpolated; edge rise, fall or either."""
    time, value = check(time, value)
    if edge not in ("rise", "fall", "either"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        rising = above[i + 1]
        if edge == "rise" and not rising or edge == "fall" and rising:
            continue
        t = time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])
        if start is not None and t < start or stop is not None and t > stop:
            continue
        found.append(float(t))
    return found


def first_crossing(time, value, level, edge, start=None, stop=None):
    found = crossings(time, value, level, edge, start, stop)
    if not found:
        raise MeasureError(f"no {edge} crossing of {level:g} between {start} and {stop}")
    return found[0]


def window(time, value, start, stop):
    time, value = check(time, value)
    if stop <= start:
        raise MeasureError("window stop must follow its start")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start:g} and {stop:g}")
    return value[inside]


def window_max(time, value, start, stop):
    return float(np.max(window(time, value, start, stop)))


def sample(time, value, at):
    time, value = check(time, value)
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"time {at:g} is outside the waveform")
    return float(np.interp(at, time, value))


def average(time, value, start, stop):
    """Time average over [start, stop] by the trapezoid rule, ends interpolated."""
    time, value = check(time, value)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("average window must lie inside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))
