import os

import numpy as np

from . import common, sampling, table
from .common import MeasureError

AVERAGE = 5e-9  # s, final value window before the phase end
GUARD = 2e-9  # s, the clock edge that ends the phase starts this far before its mid-point
MIN_STEP = 50e-3  # V, differential
INTEGRATORS = (("v1", "p1", "v1p", "v1n"), ("out", "p2", "outp", "outn"))
COLUMNS = ("time", "p1", "p2", "v1p", "v1n", "outp", "outn")


def phase(time, clock, after):
    threshold = sampling.high_level(clock[time >= after]) / 2
    rising = sampling.rising_edges(time, clock, threshold)
    rising = rising[rising > after]
    if rising.size == 0:
        raise MeasureError(f"no rising edge after {after:.4g} s")
    falling = sampling.falling_edges(time, clock, threshold)
    falling = falling[falling > rising[0]]
    if falling.size == 0:
        raise MeasureError(f"phase from {rising[0]:.4g} s never ends")
    return rising[0], falling[0]


def final_value(time, signal, end):
    begin = end - AVERAGE
    inside = (time > begin) & (time < end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 time points in the last {AVERAGE * 1e9:g} ns of the phase")
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(points, time, signal)
    return np.trapezoid(values, points) / AVERAGE


def settling_time(time, signal, start, end, band):
    final = final_value(time, signal, end)
    initial = float(np.interp(start, time, signal))
    step = abs(final - initial)
    if step < MIN_STEP:
        raise MeasureError(f"step of {step * 1e3:.3g} mV, below {MIN_STEP * 1e3:g} mV")
    tolerance = band * step

    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, signal)
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    last = outside[-1]
    if last == points.size - 1:
        raise MeasureError(f"still outside the band at the phase end {end:.4g} s")

    # Interpolate the last entry into the band
    level = final + tolerance if values[last] > final else final - tolerance
    fraction = (level - values[last]) / (values[last + 1] - values[last])
    return points[last] + fraction * (points[last + 1] - points[last]) - start


def measure(data, start, band):
    time = data["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")

    figures = {}
    for name, clock, positive, negative in INTEGRATORS:
        begin, end = phase(time, data[clock], start)
        end -= GUARD
        signal = data[positive] - data[negative]
        try:
            figures[f"t_settle_{name}_ns"] = settling_time(time, signal, begin, end, band) * 1e9
        except MeasureError as error:
            raise MeasureError(f"{name} in {clock} from {begin:.4g} s: {error}") from None
    figures["t_settle_ns"] = max(figures.values())
    return figures


def run(argv):
    if argv:
        raise MeasureError(f"unexpected arguments {' '.join(argv)}")
    start = common.env_float("SETTLE_START", 2e-6)
    band = common.env_float("SETTLE_BAND", 0.0005)
    if band >= 1:
        raise MeasureError(f"SETTLE_BAND={band:g} must be below 1")
    path = os.path.join(common.run_dir(), "settle.dat")
    return measure(table.read(path, COLUMNS), start, band)


if __name__ == "__main__":
    raise SystemExit(common.main("measure.settle", run))
