#!/usr/bin/env python3
"""Trim DAC figures over mismatch seeds, per corner, from the run folder of sweeps/dac_seeds/dac_seeds.toml."""
import argparse
import math
import re
import statistics
import sys
from collections import defaultdict
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = ("step_max_mv", "range_min_mv", "idac_ua")
STEP_LIMIT_MV = 0.2
RANGE_LIMIT_MV = 12.0
CODES = range(-63, 64)
SHOWN = 6  # transitions with the widest spread


class SummaryError(ValueError):
    pass


# READING
def figures(text, where):
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", text)
        if len(values) != 1:
            raise SummaryError(f"{where}: {name} printed {len(values)} times")
        found[name] = float(values[0])
        if not math.isfinite(found[name]):
            raise SummaryError(f"{where}: {name} is not finite")
    offsets = {int(code): float(value) for code, value in re.findall(rf"(?m)^code (-?\d+) offset_mv ({NUMBER})", text)}
    if sorted(offsets) != list(CODES):
        raise SummaryError(f"{where}: {len(offsets)} codes printed, not {len(CODES)}")
    found["offsets"] = offsets
    return found


def runs(folder):
    """{corner: {seed: figures}} from every run.log under FOLDER/spec/trimdac."""
    found = defaultdict(dict)
    logs = sorted((folder / "spec" / "trimdac").glob("*_sample_*/run.log"))
    if not logs:
        raise SummaryError(f"no sampled trimdac runs under {folder}")
    for log in logs:
        match = re.fullmatch(r"(\w+?)_temp_-?[\d.]+_sample_(\d+)", log.parent.name)
        if not match:
            raise SummaryError(f"{log.parent.name} names no corner and sample")
        text = log.read_text()
        if re.search(r"(?im)^\s*error\b|^error:", text):
            raise SummaryError(f"{log}: the bench printed an error")
        found[match[1]][int(match[2])] = figures(text, log)
    return found


# FIGURES
def relative_steps(offsets):
    """Each step over the seed's mean step (range over 126), less one, by the code it ends on."""
    mean = (offsets[63] - offsets[-63]) / 126
    return {code: (offsets[code] - offsets[code - 1]) / mean - 1 for code in CODES if code > -63}


def summary(seeds):
    steps = [seed["step_max_mv"] for seed in seeds.values()]
    ranges = [seed["range_min_mv"] for seed in seeds.values()]
    currents = [seed["idac_ua"] for seed in seeds.values()]
    both = sum(step <= STEP_LIMIT_MV and width >= RANGE_LIMIT_MV for step, width in zip(steps, ranges))
    errors = defaultdict(list)
    for seed in seeds.values():
        for code, error in relative_steps(seed["offsets"]).items():
            errors[code].append(error)
    spread = {code: statistics.stdev(values) for code, values in errors.items()}
    return {
        "seeds": len(seeds),
        "step_met": sum(step <= STEP_LIMIT_MV for step in steps),
        "range_met": sum(width >= RANGE_LIMIT_MV for width in ranges),
        "both_met": both,
        "step_max": max(steps),
        "range_min": min(ranges),
        "idac_mean": statistics.fmean(currents),
        "idac_spread": statistics.stdev(currents) / statistics.fmean(currents),
        "widest": sorted(spread.items(), key=lambda item: -item[1])[:SHOWN],
    }


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, nargs="?", default=Path("build/signoff/dac_seeds"))
    options = parser.parse_args(arguments)
    found = runs(options.folder)
    print("| corner | seeds | step <= 0.2 mV | range >= 12 mV | both | largest step (mV) | smallest range (mV) "
          "| idac mean (uA) | idac sd/mean |")
    print("|---|---|---|---|---|---|---|---|---|")
    rows = {corner: summary(seeds) for corner, seeds in found.items()}
    for corner, row in rows.items():
        if row["seeds"] < 2:
            raise SummaryError(f"{corner}: one seed gives no spread")
        print(f"| {corner} | {row['seeds']} | {row['step_met']} | {row['range_met']} | {row['both_met']} "
              f"| {row['step_max']:.4f} | {row['range_min']:.3f} | {row['idac_mean']:.4f} "
              f"| {100 * row['idac_spread']:.2f}% |")
    print()
    print("Widest spread of one step over the seed's mean step (sd over seeds, by the code the step ends on):")
    for corner, row in rows.items():
        print(f"{corner}: " + ", ".join(f"{code:+d} {100 * value:.2f}%" for code, value in row["widest"]))


if __name__ == "__main__":
    try:
        main()
    except (SummaryError, OSError) as error:
        print(f"summary: error: {error}", file=sys.stderr)
        sys.exit(1)
