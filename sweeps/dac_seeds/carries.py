#!/usr/bin/env python3
"""Spread of the trim DAC's steps from the kit's mismatch parameters, for the old and the new coding."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "gmid"))

from lookup import Tables  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
UNIT_W, UNIT_L = 1.2, 10.0  # um
IDAC = 2.43e-6  # A, the bias cell's sink at tt, 27 C
CODES = np.arange(-63, 64)


# UNIT SOURCE
def mismatch_parameters(path=KIT / "sg13g2_moshv_mismatch.lib"):
    found = dict(re.findall(r"(?m)^\.param\s+sg13g2_hv_pmos_(\w+)_mm\s*=\s*(\S+)", path.read_text()))
    return {name: float(found[name]) for name in ("delvto", "factuo", "dw", "dl")}


def unit_gm_id(corner="tt"):
    tables = Tables()
    table = tables.table("pmos", UNIT_L, 0.4, 0.0, corner, 27)
    density = table["ids"] / tables.width_um
    order = np.argsort(density)
    return float(np.interp(IDAC / 63 / UNIT_W, density[order], (table["gm"] / table["ids"])[order]))


def group_variance(units, parameters, gm_id):
    """Variance of one device of so many units, in units squared. The kit draws the threshold and
    mobility of a device from its area (w l of all its fingers) and its w and l offsets once a device."""
    area = units * UNIT_W * UNIT_L
    relative = (gm_id * parameters["delvto"]) ** 2 / area + parameters["factuo"] ** 2 / area
    edges = (parameters["dw"] * 1e6 / (units * UNIT_W)) ** 2 + (parameters["dl"] * 1e6 / UNIT_L) ** 2
    return units ** 2 * (relative + edges)


# CODINGS
# Each returns the groups' unit counts and the difference of the fold currents (in units) at every
# code, for the groups' currents given in units.
def old_coding():
    sizes = [2 ** bit for bit in range(6)] * 2  # half a, then half b

    def output(currents):
        a, b = currents[..., :6], currents[..., 6:]
        rows = []
        for code in CODES:
            on = np.array([abs(code) >> bit & 1 for bit in range(6)], bool)
            level = b.sum(-1) - a.sum(-1) + 2 * a[..., on].sum(-1)
            rows.append(-level if code < 0 else level)
        return np.stack(rows, -1)

    return sizes, output


def routed_coding(segment_bits):
    """Pairs split when off and routed by the sign when on, the upper bits in thermometer code."""
    binary = 6 - segment_bits
    count = 2 ** segment_bits - 1
    groups = binary + count
    sizes = ([2 ** bit for bit in range(binary)] + [2 ** binary] * count) * 2

    def output(currents):
        a, b = currents[..., :groups], currents[..., groups:]
        rows = []
        for code in CODES:
            magnitude = abs(code)
            bits = [magnitude >> bit & 1 for bit in range(binary)]
            on = np.array(bits + [magnitude >> binary > level for level in range(count)], bool)
            split = a.sum(-1) - b.sum(-1)
            rows.append(split - 2 * a[..., on].sum(-1) if code < 0 else split + 2 * b[..., on].sum(-1))
        return np.stack(rows, -1)

    return sizes, output


def new_coding():
    return routed_coding(2)


def three_segment_bits():
    return routed_coding(3)


def step_errors(output, currents):
    """Each step over the draw's mean step (range over 126), less one."""
    levels = output(currents)
    mean = (levels[..., -1] - levels[..., 0]) / 126
    return np.diff(levels, axis=-1) / mean[..., None] - 1


def analyse(name, coding, parameters, gm_id, draws, seed):
    sizes, output = coding()
    sizes = np.array(sizes, float)
    sigma = np.sqrt([group_variance(units, parameters, gm_id) for units in sizes])
    # linear sensitivity of every step to every group, for the predicted spread
    base = step_errors(output, sizes)
    slopes = np.stack([step_errors(output, sizes + np.eye(len(sizes))[group] * 1e-6) - base
                       for group in range(len(sizes))]) / 1e-6
    predicted = np.sqrt(((slopes * sigma[:, None]) ** 2).sum(0))
    rng = np.random.default_rng(seed)
    largest = step_errors(output, sizes + sigma * rng.standard_normal((draws, len(sizes)))).max(-1)
    widest = np.argsort(predicted)[::-1][:4]
    print(f"{name}: widest steps " + ", ".join(f"{CODES[k]:+d} to {CODES[k + 1]:+d} {100 * predicted[k]:.2f}%"
                                              for k in widest))
    print(f"{name}: largest step over the mean step, {draws} draws: mean +{100 * largest.mean():.2f}%, "
          f"median +{100 * np.median(largest):.2f}%, 90th percentile +{100 * np.percentile(largest, 90):.2f}%")


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--draws", type=int, default=20000)
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(arguments)
    parameters = mismatch_parameters()
    for corner in ("tt", "ss", "ff"):
        gm_id = unit_gm_id(corner)
        unit = np.sqrt(group_variance(1, parameters, gm_id))
        print(f"unit {UNIT_W:g} x {UNIT_L:g} um at {corner}, 27 C: gm/ID {gm_id:.2f}, sigma {100 * unit:.3f}%")
    gm_id = unit_gm_id("tt")
    analyse("old coding", old_coding, parameters, gm_id, options.draws, options.seed)
    analyse("new coding", new_coding, parameters, gm_id, options.draws, options.seed)
    analyse("three segment bits (not built)", three_segment_bits, parameters, gm_id, options.draws, options.seed)


if __name__ == "__main__":
    main()
