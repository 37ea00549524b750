import math
import os

import numpy as np

from . import common, sampling, table
from .common import MeasureError

TONES = {"dc": 0.0, "5k": 5e3, "10k": 10e3, "20k": 20e3}
MIN_INPUT = 10e-3  # V, differential amplitude of each tone

# TARGET
# The 10 kHz, Q 0.707, unity-gain low-pass that the capacitor ratios match through the bilinear map,
# as the output read once a clock at the end of p1 sees it. C1 takes the input at the end of p2, and
# the output read at the end of the next p1 still holds the value made from the input before, so
# the read trails its input by a clock and a half. The bilinear numerator (1 + 1/z)^2 / 4, which is
# cos^2(pi f T) / z, accounts for one clock, and the target keeps the other half clock as a delay.
CUTOFF = 10e3
QUALITY = 1 / math.sqrt(2)
READ_DELAY = 0.5  # clocks
COLUMNS = ("time", "p1", "outp", "outn", "inp", "inn")

# POLE SEARCH
RADIUS = (0.8, 0.999)  # z-domain pole radius, per clock
ANGLE = (0.005, 0.3)  # rad per clock
GRID = 40  # points along each axis of the coarse search
# A 200 us window gives a condition number near 7. Windows of 100 us (half a cycle of 5 kHz) gave 1.5e3
# to 2.5e4 on the whole filter, with DC and 5 kHz gains off by tenths of a dB and no sign in the residual.
MAX_CONDITION = 100  # design matrix with unit columns
# Gear runs of the whole filter at reltol 1e-3 left 0.4 to 1 uV RMS (2e-5 of the 20 kHz output) at tt,
# ss_hot and ff_hot, in windows of 100 to 140 us from 20 to 40 us. The bound sits 25 times higher, so
# 10 uV of white noise still passes.
MAX_RESIDUAL = 5e-4  # RMS, as a share of the smallest tone's output amplitude


def target(frequency, period):
    s = 1j * frequency / CUTOFF
    return np.exp(-2j * math.pi * frequency * READ_DELAY * period) / (s * s + s / QUALITY + 1)


def deviation_db(ratio):
    # Distance of the complex gain from the target, so that a phase error or a swapped sign counts.
    # The magnitude's own deviation is the floor, because 1 + |r - 1| reads a loss of gain slightly low.
    return max(abs(20 * math.log10(abs(ratio))), 20 * math.log10(1 + abs(ratio - 1)))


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


# LEAST-SQUARES MODEL
def tone_columns(instants):
    elapsed = instants - instants[0]
    columns = []
    for frequency in TONES.values():
        if frequency == 0:
            columns.append(np.ones_like(elapsed))
        else:
            columns += [np.cos(2 * math.pi * frequency * elapsed), np.sin(2 * math.pi * frequency * elapsed)]
    return np.column_stack(columns)


def phasors(coefficients):
    # a cos + b sin is the phasor a - jb, the same convention on input and output
    result = {}
    index = 0
    for name, frequency in TONES.items():
        if frequency == 0:
            result[name] = complex(coefficients[index])
            index += 1
        else:
            result[name] = complex(coefficients[index], -coefficients[index + 1])
            index += 2
    return result


def mode_columns(count, radius, angle):
    # Decaying pair r^m cos(theta m), r^m sin(theta m), for an array of poles at once
    step = np.arange(count)
    radius = np.asarray(radius, dtype=float)[..., None]
    angle = np.asarray(angle, dtype=float)[..., None]
    envelope = radius ** step
    return np.stack((envelope * np.cos(angle * step), envelope * np.sin(angle * step)), axis=-1)


def condition(matrix):
    return np.linalg.cond(matrix / np.linalg.norm(matrix, axis=0))


def solve(matrix, values, label):
    number = condition(matrix)
    if number > MAX_CONDITION:
        raise MeasureError(f"{label} fit is ill-conditioned (condition number {number:.3g} above {MAX_CONDITION:g})")
    coefficients = np.linalg.lstsq(matrix, values, rcond=None)[0]
    return coefficients, values - matrix @ coefficients


def to_pole(point):
    return 1 - math.exp(point[0]), math.exp(point[1])


def fit_pole(tones, outputs):
    # Variable projection: the tones are projected out once, and each trial pole costs a 2-column fit
    basis = np.linalg.qr(tones)[0]
    rest = outputs - basis @ (basis.T @ outputs)

    def cost(radius, angle):
        modes = mode_columns(outputs.size, radius, angle)
        modes = modes - basis @ (basis.T @ modes)
        gram = np.einsum("...mi,...mj->...ij", modes, modes)
        drive = np.einsum("...mi,m->...i", modes, rest)
        weights = np.linalg.solve(gram, drive[..., None])
        residual = rest - (modes @ weights)[..., 0]
        return np.sum(residual**2, axis=-1)

    # Steps in log(1 - r) and log(theta), so that slow and fast poles are resolved alike
    low = np.log([1 - RADIUS[1], ANGLE[0]])
    high = np.log([1 - RADIUS[0], ANGLE[1]])
    axes = [np.linspace(low[axis], high[axis], GRID) for axis in range(2)]
    spacing = (high - low) / (GRID - 1)

    # Coarse grid
    decay, turn = np.meshgrid(*axes, indexing="ij")
    grid = cost(1 - np.exp(decay), np.exp(turn))
    best = np.unravel_index(np.argmin(grid), grid.shape)
    point = np.array([axes[0][best[0]], axes[1][best[1]]])
    value = grid[best]

    # Pattern search from the best grid point
    step = spacing / 2
    while np.max(step / spacing) > 1e-7:
        moved = False
        for axis in range(2):
            for sign in (1, -1):
                trial = point.copy()
                trial[axis] += sign * step[axis]
                if np.any(trial < low) or np.any(trial > high):
                    continue
                trial_value = cost(*to_pole(trial))
                if trial_value < value:
                    point, value, moved = trial, trial_value, True
        if not moved:
            step = step / 2

    edge = bool(np.any(point - low < spacing / 2) or np.any(high - point < spacing / 2))
    return (*to_pole(point), edge)


def analog_pole(radius, angle, period):
    # Bilinear map, the one the capacitor ratios were matched with, so a bilinear design reads its own pole
    pole = radius * np.exp(1j * angle)
    s = 2 / period * (pole - 1) / (pole + 1)
    return abs(s) / (2 * math.pi), abs(s) / (-2 * s.real)


def fit(instants, inputs, outputs):
    instants = np.asarray(instants, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    tones = tone_columns(instants)

    coefficients, _ = solve(tones, inputs, "input")
    drive = phasors(coefficients)

    radius, angle, edge = fit_pole(tones, outputs)
    coefficients, residual = solve(np.hstack((tones, mode_columns(outputs.size, radius, angle))), outputs, "output")
    response = phasors(coefficients)

    period = (instants[-1] - instants[0]) / (instants.size - 1)
    frequency, quality = analog_pole(radius, angle, period)
    return {
        "drive": drive,
        "response": response,
        "pole_hz": frequency,
        "pole_q": quality,
        "radius": radius,
        "angle": angle,
        "edge": edge,
        "residual": math.sqrt(np.mean(residual**2)),
    }


def measure_sampled(instants, inputs, outputs):
    instants = np.asarray(instants, dtype=float)
    check_window(instants)
    result = fit(instants, inputs, outputs)

    # Input level
    for name, drive in result["drive"].items():
        if abs(drive) < MIN_INPUT:
            raise MeasureError(f"input at {name} is {abs(drive) * 1e3:.3g} mV, below {MIN_INPUT * 1e3:g} mV")

    # Fit quality
    smallest = min(abs(result["response"][name]) for name, frequency in TONES.items() if frequency > 0)
    if result["residual"] > MAX_RESIDUAL * smallest:
        raise MeasureError(f"output fit leaves {result['residual'] * 1e6:.3g} uV RMS, above {MAX_RESIDUAL * smallest * 1e6:.3g} uV "
                           f"({MAX_RESIDUAL:g} of the smallest tone): the window holds more than the tones and one pole pair")
    if result["edge"]:
        raise MeasureError(f"best transient pole (r {result['radius']:.4f}, theta {result['angle']:.4f} rad) is on the edge of the search range")

    # Complex gains against the target
    period = (instants[-1] - instants[0]) / (instants.size - 1)
    gains = {}
    phases = {}
    deviations = {}
    for name, frequency in TONES.items():
        gain = result["response"][name] / result["drive"][name]
        if gain == 0:
            raise MeasureError(f"no output at {name}")
        ratio = gain / target(frequency, period)
        gains[f"gain_{name}_db"] = 20 * math.log10(abs(gain))
        phases[f"phase_{name}_deg"] = math.degrees(np.angle(ratio))
        deviations[f"dev_{name}_db"] = deviation_db(ratio)
        if frequency == 0:
            sign = 1 if gain.real > 0 else -1

    figures = {**gains, **phases, **deviations}
    figures["dev_db"] = max(deviations.values())
    figures["gain_dc_sign"] = sign
    figures["pole_f_khz"] = result["pole_hz"] / 1e3
    figures["pole_q"] = result["pole_q"]
    return figures


def sample(data, start, length, guard=1e-9):
    time = data["time"]
    # The guard forgives the rounding of start + length, as 35e-6 + 200e-6 lands above 235e-6.
    if time[0] > start or time[-1] < start + length - guard:
        raise MeasureError(f"record {time[0]:.4g} to {time[-1]:.4g} s does not cover the window {start:.4g} to {start + length:.4g} s")

    inside = (time >= start) & (time <= start + length)
    threshold = sampling.high_level(data["p1"][inside]) / 2
    edges = sampling.falling_edges(time, data["p1"], threshold)
    edges = edges[(edges >= start) & (edges < start + length)]
    if edges.size == 0:
        raise MeasureError("no falling edge of p1 in the window")

    outputs = sampling.before(time, data["outp"] - data["outn"], edges, guard)
    inputs = sampling.before(time, data["inp"] - data["inn"], edges, guard)
    return edges, inputs, outputs


def measure(data, start, length, guard=1e-9):
    return measure_sampled(*sample(data, start, length, guard))


def run(argv):
    if argv:
        raise MeasureError(f"unexpected arguments {' '.join(argv)}")
    start = common.env_float("RESPONSE_START", 35e-6)
    length = common.env_float("RESPONSE_LENGTH", 200e-6)
    path = os.path.join(common.run_dir(), "response.dat")
    return measure(table.read(path, COLUMNS), start, length)


if __name__ == "__main__":
    raise SystemExit(common.main("measure.response", run))
