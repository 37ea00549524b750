import math

import numpy as np

from measure import sampling
from measure.common import MeasureError

FULL_SCALE = 2.0  # V, the filter's rated differential output range (2 Vpp)
MAX_INPUT_ERROR = 0.01  # share of the step that each sampled input may miss it by
MAX_TIME_MISMATCH = 0.25  # clocks between a transistor sample and the model row it is matched to


def transistor_samples(data, start, count, guard=1e-9):
    """Instants, differential outputs and inputs at the first count falls of p1 after start."""
    time = data["time"]
    threshold = sampling.high_level(data["p1"]) / 2
    edges = sampling.falling_edges(time, data["p1"], threshold)
    edges = edges[edges > start]
    if edges.size < count:
        raise MeasureError(f"{edges.size} falls of p1 after {start * 1e6:.4g} us, {count} needed")
    edges = edges[:count]
    outputs = sampling.before(time, data["outp"] - data["outn"], edges, guard)
    inputs = sampling.before(time, data["inp"] - data["inn"], edges, guard)
    return edges, outputs, inputs


def model_samples(data, instants, period):
    """The model's rows (one a clock, at the end of p1) nearest to each instant, which must lie
    within MAX_TIME_MISMATCH of a clock."""
    time = np.asarray(data["time"], dtype=float)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the model's record is not in time order")
    index = np.clip(np.searchsorted(time, instants), 1, time.size - 1)
    index = np.where(np.abs(time[index - 1] - instants) < np.abs(time[index] - instants), index - 1, index)
    distance = np.abs(time[index] - instants)
    if np.max(distance) > MAX_TIME_MISMATCH * period:
        worst = int(np.argmax(distance))
        raise MeasureError(f"no model row within {MAX_TIME_MISMATCH:g} clocks of {instants[worst] * 1e6:.4g} us")
    return (data["outp"] - data["outn"])[index], (data["inp"] - data["inn"])[index]


def check_step(inputs, instants, start, size, label):
    """The sampled differential input is 0 before the step and size after it."""
    expected = np.where(instants > start, size, 0.0)
    miss = np.abs(np.asarray(inputs) - expected)
    if np.max(miss) > MAX_INPUT_ERROR * abs(size):
        worst = int(np.argmax(miss))
        raise MeasureError(f"{label} input reads {inputs[worst]:.4g} V at {instants[worst] * 1e6:.4g} us, "
                           f"not {expected[worst]:.4g} V (swapped or missing step)")


def step_error(transistor, model, full_scale=FULL_SCALE):
    """Largest difference of two sampled step responses, as a percentage of full scale, with the
    sample where it lies."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size == 0:
        raise MeasureError(f"{transistor.size} transistor and {model.size} model samples")
    difference = np.abs(transistor - model)
    worst = int(np.argmax(difference))
    return 100 * difference[worst] / full_scale, worst


def thd_db(samples, cycles, harmonics=10):
    """THD in dB and the fundamental's amplitude, from a coherent record that holds a whole number of
    cycles, over the harmonics from 2 up to harmonics that lie below the Nyquist frequency."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 4 * cycles or cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"{count} samples do not hold {cycles} whole cycles at 4 or more samples a cycle")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasureError("no fundamental in the record")

    # The record must be coherent: the fundamental's neighbours hold almost nothing
    neighbours = spectrum[cycles - 1] + spectrum[cycles + 1]
    if neighbours > 1e-6 * fundamental:
        raise MeasureError(f"the fundamental leaks into its neighbours at {10 * math.log10(neighbours / fundamental):.1f} dB: "
                           "the record is not coherent")
    bins = [order * cycles for order in range(2, harmonics + 1) if order * cycles < spectrum.size]
    if not bins:
        raise MeasureError("no harmonic lies below the Nyquist frequency")
    distortion = max(float(np.sum(spectrum[bins])), 1e-30 * fundamental)  # -300 dB for an exact sine
    return 10 * math.log10(distortion / fundamental), 2 * math.sqrt(fundamental) / count
