import glob
import math
import os
import re

import numpy as np

from . import common, table
from .common import MeasureError

# Phase is unwrapped from the lowest frequency, where loop = -v(return)/v(inject) sits near 0 deg.
MAX_START_PHASE = 90.0  # deg


def _log_crossing(frequency, level, threshold, what):
    below = level < threshold
    index = np.flatnonzero(~below[:-1] & below[1:])
    if below[0]:
        raise MeasureError(f"{what} starts below {threshold:.3g} dB at {frequency[0]:.4g} Hz")
    if index.size == 0:
        raise MeasureError(f"{what} never falls below {threshold:.3g} dB up to {frequency[-1]:.4g} Hz")
    i = index[0]
    fraction = (threshold - level[i]) / (level[i + 1] - level[i])
    log_frequency = np.log10(frequency[i]) + fraction * (np.log10(frequency[i + 1]) - np.log10(frequency[i]))
    return 10 ** log_frequency, i, fraction


def _check_sweep(frequency):
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rising")


def loop_figures(frequency, loop):
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop)
    _check_sweep(frequency)
    if not np.iscomplexobj(loop):
        raise MeasureError("loop gain must be complex")
    if np.any(loop == 0):
        raise MeasureError("loop gain is zero at some frequency")

    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > MAX_START_PHASE:
        raise MeasureError(f"loop phase is {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, not near 0 (sign convention or sweep start)")

    unity, i, fraction = _log_crossing(frequency, magnitude, 0.0, "loop gain")
    phase_at_unity = phase[i] + fraction * (phase[i + 1] - phase[i])
    return {"gain_db": magnitude[0], "fu_hz": unity, "pm_deg": 180.0 + phase_at_unity}


def fold_pole(frequency, fold):
    frequency = np.asarray(frequency, dtype=float)
    _check_sweep(frequency)
    magnitude = np.abs(np.asarray(fold))
    if magnitude[0] == 0:
        raise MeasureError("fold transfer is zero at the lowest frequency")
    level = 20 * np.log10(np.maximum(magnitude / magnitude[0], 1e-300))
    pole, _, _ = _log_crossing(frequency, level, -10 * math.log10(2), "fold transfer")
    return pole


def ota_figures(data):
    figures = loop_figures(data["frequency"], data["loop"])
    if "fold" in data:
        figures["fold_hz"] = fold_pole(data["frequency"], data["fold"])
        figures["fold_ratio"] = figures["fold_hz"] / figures["fu_hz"]
    return figures


def worst(values):
    # values maps a configuration to its figure, and the smallest is the worst
    if not values:
        raise MeasureError("no configuration to pick the worst from")
    name = min(values, key=values.get)
    return name, values[name]


def configurations(folder, stem):
    paths = sorted(glob.glob(os.path.join(folder, f"{stem}_*.dat")))
    if paths:
        found = {re.sub(r"[^a-z0-9_]", "_", os.path.basename(path)[len(stem) + 1:-4].lower()): path for path in paths}
        if len(found) != len(paths) or "" in found:
            raise MeasureError(f"{stem} file names do not give distinct configuration names")
        return found
    single = os.path.join(folder, f"{stem}.dat")
    if os.path.exists(single):
        return {"": single}
    raise MeasureError(f"no {stem}_*.dat or {stem}.dat in {folder}")


def combine(results, plain):
    figures = {}
    if list(results) != [""]:
        for name, result in results.items():
            figures.update({f"{figure}_{name}": value for figure, value in result.items()})
    for figure in plain:
        have = [name for name, result in results.items() if figure in result]
        if not have:
            continue
        if len(have) != len(results):
            raise MeasureError(f"{figure} is missing from {', '.join(sorted(set(results) - set(have)))}")
        figures[figure] = worst({name: results[name][figure] for name in results})[1]
    return figures


def run(argv):
    if argv not in ([], ["--cmfb"]):
        raise MeasureError(f"usage: python3 -m measure.ac [--cmfb], not {' '.join(argv)}")
    folder = common.run_dir()

    if argv == ["--cmfb"]:
        results = {}
        for name, path in configurations(folder, "cmfb_loop").items():
            data = table.read(path, ("frequency", "loop"))
            try:
                figures = loop_figures(data["frequency"], data["loop"])
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
            results[name] = {"pm_deg": figures["pm_deg"], "fu_hz": figures["fu_hz"]}
        return combine(results, ("pm_deg", "fu_hz"))

    results = {}
    for name, path in configurations(folder, "ota_ac").items():
        data = table.read(path, ("frequency", "loop"))
        try:
            results[name] = ota_figures(data)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    figures = combine(results, ("gain_db", "pm_deg", "fold_ratio"))
    if list(results) == [""]:
        figures.update(results[""])
    return figures


if __name__ == "__main__":
    raise SystemExit(common.main("measure.ac", run))
