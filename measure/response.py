import math
import os

import numpy as np

from . import common, sampling, table
from .common import MeasureError

TONES = {"dc": 0.0, "5k": 5e3, "10k": 10e3, "20k": 20e3}
CUTOFF = 10e3
MIN_INPUT = 10e-3  # V, differential amplitude of each tone
COLUMNS = ("time", "p1", "outp", "outn", "inp", "inn")


def target(frequency):
    return 1.0 / math.sqrt(1.0 + (frequency / CUTOFF) ** 4)


def spectrum(instants, values, frequency):
    # Amplitude of a tone, or the mean at DC, taken at the actual sample times.
    phase = np.exp(-2j * math.pi * frequency * (instants - instants[0]))
    value = np.mean(values * phase)
    return value if frequency == 0 else 2 * value


def check_window(instants):
    count = instants.size
    if count < 2:
        raise MeasureError(f"{count} samples in the window")
    period = (instants[-1] - instants[0]) / (count - 1)
    spacing = np.diff(instants)
    if np.max(np.abs(spacing - period)) > 0.01 * period:
        raise MeasureError("samples are not evenly spaced")
    for name, frequency in TONES.items():
        cycles = count * period * frequency
        if abs(cycles - round(cycles)) > 1e-3 or (frequency > 0 and round(cycles) < 1):
            raise MeasureError(f"{count} samples at {period:.4g} s hold {cycles:.4f} cycles of {name}, not a whole number")


def measure_sampled(instants, inputs, outputs):
    instants = np.asarray(instants, dtype=float)
    check_window(instants)

    gains = {}
    deviations = {}
    for name, frequency in TONES.items():
        drive = spectrum(instants, inputs, frequency)
        if abs(drive) < MIN_INPUT:
            raise MeasureError(f"input at {name} is {abs(drive) * 1e3:.3g} mV, below {MIN_INPUT * 1e3:g} mV")
        gain = spectrum(instants, outputs, frequency) / drive
        if gain == 0:
            raise MeasureError(f"no output at {name}")
        gain_db = 20 * math.log10(abs(gain))
        deviation = gain_db - 20 * math.log10(target(frequency))
        gains[f"gain_{name}_db"] = gain_db
        deviations[f"dev_{name}_db"] = deviation
        if frequency == 0:
            sign = 1 if gain.real > 0 else -1

    figures = {**gains, **deviations}
    figures["dev_db"] = max(abs(value) for value in deviations.values())
    figures["gain_dc_sign"] = sign
    return figures


def measure(data, start, length, guard=1e-9):
    time = data["time"]
    if time[0] > start or time[-1] < start + length:
        raise MeasureError(f"record {time[0]:.4g} to {time[-1]:.4g} s does not cover the window {start:.4g} to {start + length:.4g} s")

    inside = (time >= start) & (time <= start + length)
    threshold = sampling.high_level(data["p1"][inside]) / 2
    edges = sampling.falling_edges(time, data["p1"], threshold)
    edges = edges[(edges >= start) & (edges < start + length)]
    if edges.size == 0:
        raise MeasureError("no falling edge of p1 in the window")

    outputs = sampling.before(time, data["outp"] - data["outn"], edges, guard)
    inputs = sampling.before(time, data["inp"] - data["inn"], edges, guard)
    return measure_sampled(edges, inputs, outputs)


def run(argv):
    if argv:
        raise MeasureError(f"unexpected arguments {' '.join(argv)}")
    start = common.env_float("RESPONSE_START", 150e-6)
    length = common.env_float("RESPONSE_LENGTH", 200e-6)
    path = os.path.join(common.run_dir(), "response.dat")
    return measure(table.read(path, COLUMNS), start, length)


if __name__ == "__main__":
    raise SystemExit(common.main("measure.response", run))
