import os

import numpy as np

from . import common, sampling, table
from .common import MeasureError

AVERAGE = 5e-9  # s, final value window before the phase end
GUARD = 2e-9  # s, the clock edge that ends the phase starts this far before its mid-point
MIN_STEP = 50e-3  # V, differential
# The bench holds each measured phase for one long clock, so that the value at its end is the final
# value: a slow tail that a normal phase cuts short still counts against the band.
MIN_HOLD = 4e-6  # s
INTEGRATORS = (("v1", "p1", "v1p", "v1n"), ("out", "p2", "outp", "outn"))
COLUMNS = ("time", "p1", "p2", "v1p", "v1n", "outp", "outn")


def phase(time, clock, after):
    """Start and end of the first phase after `after`, and the length of a normal phase before it."""
    threshold = sampling.high_level(clock[time >= after]) / 2
    rising = sampling.rising_edges(time, clock, threshold)
    falling = sampling.falling_edges(time, clock, threshold)
    later = rising[rising > after]
    if later.size == 0:
        raise MeasureError(f"no rising edge after {after:.4g} s")
    begin = later[0]
    ends = falling[falling > begin]
    if ends.size == 0:
        raise MeasureError(f"phase from {begin:.4g} s never ends")
    end = ends[0]

    if end - begin < MIN_HOLD:
        raise MeasureError(f"phase from {begin:.4g} s lasts {(end - begin) * 1e9:.4g} ns, not the {MIN_HOLD * 1e6:g} us "
                           f"or more that the final value needs")

    # Normal phases before the measured one
    lengths = []
    for start in rising[rising < begin]:
        stop = falling[falling > start]
        if stop.size and stop[0] < begin:
            lengths.append(stop[0] - start)
    if not lengths:
        raise MeasureError(f"no complete phase before {begin:.4g} s to give the normal phase length")
    return begin, end, float(np.median(lengths))


def final_value(time, signal, end):
    begin = end - AVERAGE
    inside = (time > begin) & (time < end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 time points in the last {AVERAGE * 1e9:g} ns of the phase")
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(points, time, signal)
    return np.trapezoid(values, points) / AVERAGE


def settling(time, signal, start, end, normal_end, band):
    """Settling time from start, against the value at end, and the error left at normal_end as a
    share of the step."""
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
    settled = points[last] + fraction * (points[last + 1] - points[last]) - start

    if not start < normal_end <= end:
        raise MeasureError(f"normal phase end {normal_end:.4g} s lies outside the phase {start:.4g} to {end:.4g} s")
    return settled, abs(float(np.interp(normal_end, time, signal)) - final) / step


def measure(data, start, band):
    time = data["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")

    times = {}
    errors = {}
    for name, clock, positive, negative in INTEGRATORS:
        try:
            begin, end, normal = phase(time, data[clock], start)
            signal = data[positive] - data[negative]
            settled, error = settling(time, signal, begin, end - GUARD, begin + normal - GUARD, band)
        except MeasureError as error:
            raise MeasureError(f"{name} in {clock} after {start:.4g} s: {error}") from None
        times[f"t_settle_{name}_ns"] = settled * 1e9
        errors[f"err_end_{name}_pct"] = error * 100
    return {**times, "t_settle_ns": max(times.values()), **errors, "err_end_pct": max(errors.values())}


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
