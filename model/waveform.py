import numpy as np


class MeasurementError(ValueError):
    pass


def checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("a waveform needs two equal 1-D arrays of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("the scale of a waveform runs backwards")
    return time, value


def crossings(time, value, level, edge):
    """Every time at which value passes level in the direction edge ("rise" or "fall"), interpolated."""
    time, value = checked(time, value)
    above = value > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"unknown edge {edge!r}")
    start, stop = value[index], value[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def crossing(time, value, level, edge, after=None, last=False):
    found = crossings(time, value, level, edge)
    if after is not None:
        found = found[found >= after]
    if found.size == 0:
        where = "" if after is None else f" after {after:.4g} s"
        raise MeasurementError(f"no {edge} through {level:.4g}{where}")
    return found[-1] if last else found[0]


def settling(time, value, low, high, after):
    """The first time at or after `after` from which value stays within [low, high] to the end of the record."""
    time, value = checked(time, value)
    if after > time[-1]:
        raise MeasurementError(f"the record ends before {after:.4g} s")
    outside = (value < low) | (value > high)
    if outside[-1]:
        raise MeasurementError(f"still outside {low:.4g} to {high:.4g} when the record ends")
    if not outside.any():
        return after
    index = np.flatnonzero(outside)[-1]
    bound = low if value[index] < low else high
    start, stop = value[index], value[index + 1]
    settled = time[index] + (bound - start) / (stop - start) * (time[index + 1] - time[index])
    return max(settled, after)


def value_at(time, value, when):
    time, value = checked(time, value)
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when:.4g} s lies outside the record")
    return float(np.interp(when, time, value))


def integral(time, value, start, stop):
    time, value = checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    scale = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.trapezoid(samples, scale))
