import numpy as np

from .common import MeasureError


def _check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time needs at least 2 points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time


def high_level(clock):
    if np.size(clock) == 0:
        raise MeasureError("no clock points to find its high level")
    level = float(np.max(clock))
    if not level > 0:
        raise MeasureError(f"clock never goes high (max {level:g} V)")
    return level


def crossings(time, signal, threshold, edge="falling"):
    time = _check_time(time)
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape:
        raise MeasureError("signal and time differ in length")

    above = signal >= threshold
    if edge == "falling":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    elif edge == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        raise ValueError(f"edge must be rising or falling, not {edge!r}")
    if index.size == 0:
        raise MeasureError(f"no {edge} crossing of {threshold:g}")

    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, clock, threshold):
    return crossings(time, clock, threshold, "falling")


def rising_edges(time, clock, threshold):
    return crossings(time, clock, threshold, "rising")


def before(time, signal, instants, guard=1e-9):
    time = _check_time(time)
    signal = np.asarray(signal)
    instants = np.asarray(instants, dtype=float) - guard
    if instants.size == 0:
        raise MeasureError("no sampling instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the record")
    if np.iscomplexobj(signal):
        return np.interp(instants, time, signal.real) + 1j * np.interp(instants, time, signal.imag)
    return np.interp(instants, time, signal)
