#!/usr/bin/env python3
"""Writes doc/datasheet.md and its curves from a finished sign-off run.

Reads, under the run folder (default build/signoff): vasbq/spec/values.csv, the trim bench's
command.log of every sample, the trimdac bench's run.log at each 27 C corner, the response bench's
command.log and the settling bench's settle.dat at each corner, vasbq/report.json for the run's
input files, and ota/report.json and cmfb/report.json for the drawn cells' areas. The limits come
from signoff/vasbq.limits.toml, and the area estimate from the netlists.
"""
import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
ROOM_CORNERS = ("tt", "ss_cold", "ff_hot")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Figures outside the transistor benches
SOURCES = {"model_agreement": "model and extracted OTA/CMFB", "thd": "model",
           "logic_bench": "logic model", "logic_reset": "logic model"}
for row in ("offset_trimmed", "offset_drift", "trim_step", "trim_range"):
    SOURCES[row] = "extracted OTA, schematic rest"
TRANSISTORS = "extracted OTA/CMFB, schematic rest"

# Bench conditions that a row's figure holds for only
CONDITIONS = {"startup": "100 ns supply ramp, clock running from the start"}

# AREA ESTIMATE
# Drawn cells are measured. Everything else is an estimate from its devices: a MIM plate with
# 0.6 um of space round it, a MOS as 3 W (L + 0.9 um) for its contacts and space, an rppd as 3 w l,
# and 20% on the sum for wiring between the blocks.
MIM_SPACE = 0.6
MOS_FACTOR = 3.0
MOS_CONTACT = 0.9
RES_FACTOR = 3.0
WIRING = 1.2
DRAWN = ("ota", "cmfb")


class DatasheetError(Exception):
    pass


# READING

def figures(path):
    """name = number lines of a log."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", line)
        if match:
            if match[1] in found:
                raise DatasheetError(f"{path} prints {match[1]} twice")
            found[match[1]] = float(match[2])
    return found


def values(run):
    path = run / "vasbq" / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    rows = defaultdict(list)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise DatasheetError(f"{path}: unreadable record {record}") from None
            rows[record["row"]].append((record["where"], value))
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def limits():
    text = (ROOT / "signoff" / "vasbq.limits.toml").read_text()
    return tomllib.loads(text)["spec"]


def commit(run):
    """The commit of the run's checkout, after checking that every tracked input of the run is that
    commit's file, so a stale run folder is not stamped with a newer commit."""
    import hashlib
    import json
    checkout = subprocess.run(["git", "-C", str(run), "rev-parse", "--show-toplevel"], capture_output=True, text=True)
    if checkout.returncode != 0:
        raise DatasheetError(f"{run} is not inside a git checkout: {checkout.stderr.strip()}")
    top = Path(checkout.stdout.strip())
    head = subprocess.run(["git", "-C", str(top), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()
    report = run / "vasbq" / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report} is missing")
    inputs = json.loads(report.read_text()).get("inputs") or {}
    checked = 0
    for name, digest in inputs.items():
        path = Path(name)
        if path.parts[0] == "build":
            continue
        relative = (top / path).resolve().relative_to(top.resolve())
        shown = subprocess.run(["git", "-C", str(top), "show", f"HEAD:{relative}"], capture_output=True)
        if shown.returncode != 0:
            raise DatasheetError(f"the run's input {relative} is not in {head}")
        if hashlib.sha256(shown.stdout).hexdigest() != digest:
            raise DatasheetError(f"the run's input {relative} differs from {head}'s")
        checked += 1
    if not checked:
        raise DatasheetError(f"{report} lists no input to check against {head}")
    return head


def trim_samples(run):
    """Per 27 C corner, each sample's untrimmed offset, code and carry steps."""
    folder = run / "vasbq" / "spec" / "trim"
    samples = defaultdict(list)
    for log in sorted(folder.glob("*_temp_27_sample_*/command.log")):
        corner = log.parent.name.split("_temp_")[0]
        found = figures(log)
        needed = ("offset_untrimmed_mv", "code", "drift_mv", "step_carry16_mv", "step_carry32_mv")
        missing = [name for name in needed if name not in found]
        if missing:
            raise DatasheetError(f"{log} lacks {', '.join(missing)}")
        samples[corner].append(found)
    if set(samples) != set(ROOM_CORNERS):
        raise DatasheetError(f"trim samples found at {sorted(samples)}, not at {list(ROOM_CORNERS)}")
    return samples


def trim_codes(run, corner):
    log = run / "vasbq" / "spec" / "trimdac" / f"{corner}_temp_27" / "run.log"
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    points = [(int(m[1]), float(m[2])) for m in re.finditer(rf"(?m)^code (-?\d+) offset_mv ({NUMBER})", log.read_text())]
    if len(points) != 127:
        raise DatasheetError(f"{log} holds {len(points)} codes, not 127")
    return points


def drawn_area(run, cell):
    import json
    path = run / cell / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    area = json.loads(path.read_text())["figures"].get(f"{cell}.area_um2")
    if area is None:
        raise DatasheetError(f"{path} gives no {cell}.area_um2")
    return area


# AREA OF THE UNDRAWN PARTS

def parameters():
    found = {}
    for match in re.finditer(rf"(?m)^\.param\s+(\w+)\s*=\s*({NUMBER})", (ROOT / "netlists" / "capsizes.inc").read_text()):
        found[match[1]] = float(match[2])
    return found


def evaluate(text, names):
    text = text.strip("{}")
    scaled = re.sub(rf"({NUMBER})u\b", r"(\1e-6)", text)
    if not re.fullmatch(r"[\w.+\-*/() ]+", scaled):
        raise DatasheetError(f"cannot evaluate {text!r}")
    return float(eval(scaled, {"__builtins__": {}}, dict(names)))  # noqa: S307, the netlist's own arithmetic


def subcircuits():
    found = {}
    for path in sorted((ROOT / "cells").glob("*.sp")) + sorted((ROOT / "netlists").glob("*.sp")):
        lines = re.sub(r"\n\+", " ", path.read_text()).splitlines()
        name = None
        for line in lines:
            head = re.match(r"(?i)^\.subckt\s+(\S+)\s+(.*)$", line)
            if head:
                words = head[2].split()
                defaults = dict(word.split("=", 1) for word in words if "=" in word)
                name = head[1]
                found[name] = {"defaults": defaults, "lines": []}
            elif re.match(r"(?i)^\.ends", line):
                name = None
            elif name and re.match(r"(?i)^x", line):
                found[name]["lines"].append(line.split("$")[0].split())
    return found


def device_area(cell, library, names, counts, area):
    """Adds the estimated area of a cell's devices to area, by kind, and counts the drawn cells."""
    for words in library[cell]["lines"]:
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        if model == "cparasitic":
            continue
        size = {key: evaluate(value, names) * 1e6 for key, value in settings.items() if key in ("w", "l")}
        if model in DRAWN:
            counts[model] += 1
        elif model == "cap_cmim":
            area["capacitors"] += (size["w"] + MIM_SPACE) * (size["l"] + MIM_SPACE)
        elif model.startswith("sg13_hv_"):
            area["transistors"] += MOS_FACTOR * size["w"] * (size["l"] + MOS_CONTACT)
        elif model == "rppd":
            area["resistors"] += RES_FACTOR * size["w"] * size["l"]
        elif model in library:
            inner = dict(names)
            for key, value in {**library[model]["defaults"], **settings}.items():
                inner[key] = evaluate(value, names)
            device_area(model, library, inner, counts, area)
        else:
            raise DatasheetError(f"unknown device {model} in {cell}")


def filter_area(run):
    counts = defaultdict(int)
    estimate = defaultdict(float)
    device_area("vasbq", subcircuits(), parameters(), counts, estimate)
    drawn = {cell: drawn_area(run, cell) for cell in DRAWN}
    return drawn, dict(counts), estimate


# CURVES

def target_db(frequency, pole=10e3, quality=1 / math.sqrt(2)):
    ratio = frequency / pole
    return -10 * math.log10((1 - ratio ** 2) ** 2 + (ratio / quality) ** 2)


def plot_response(run, out):
    import matplotlib.pyplot as plt
    import numpy as np
    frequency = np.logspace(2, 5, 300)
    figure, (gain, deviation) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=(2, 1))
    gain.semilogx(frequency, [target_db(f) for f in frequency], color="black", label="target")
    for corner in CORNERS:
        found = figures(run / "vasbq" / "spec" / "response" / corner / "command.log")
        tones = ((100, "dc"), (5e3, "5k"), (10e3, "10k"), (20e3, "20k"))
        missing = [name for _, name in tones if f"gain_{name}_db" not in found]
        if missing:
            raise DatasheetError(f"the response at {corner} lacks gain_{missing[0]}_db")
        gain.semilogx([f for f, _ in tones], [found[f"gain_{name}_db"] for _, name in tones], "o", markersize=4, label=corner)
        deviation.semilogx([f for f, _ in tones], [found[f"gain_{name}_db"] - target_db(f) for f, name in tones], "o-",
                           markersize=4, label=corner)
    gain.set(ylabel="gain (dB)", ylim=(-40, 3))
    deviation.set(xlabel="frequency (Hz)", ylabel="gain - target (dB)")
    for axis in (gain, deviation):
        axis.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "response.png", dpi=110)
    plt.close(figure)


def plot_trim(run, out):
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in ROOM_CORNERS:
        axis.plot(*zip(*trim_codes(run, corner)), label=f"{corner}, 27 C")
    axis.set(xlabel="trim code (sign-magnitude, as a signed number)", ylabel="OTA1 input-referred offset (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "trim_codes.png", dpi=110)
    plt.close(figure)


def plot_settling(run, out):
    import matplotlib.pyplot as plt
    import numpy as np
    sys.path.insert(0, str(ROOT))
    from measure import settle, table
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in ("tt", "ss_hot"):
        folder = run / "vasbq" / "spec" / "settle" / corner
        start = float(re.search(r"SETTLE_START=(\S+)", (folder / "command.log.cmd").read_text())[1])
        data = table.read(str(folder / "settle.dat"), settle.COLUMNS)
        time = data["time"]
        begin, end, _ = settle.phase(time, data["p1"], start)
        signal = data["v1p"] - data["v1n"]
        final = settle.final_value(time, signal, end - settle.GUARD)
        initial = float(np.interp(begin, time, signal))
        keep = (time >= begin) & (time <= begin + 400e-9)
        error = 100 * np.abs(signal[keep] - final) / abs(final - initial)
        axis.semilogy(1e9 * (time[keep] - begin), error, label=f"OTA1, {corner}")
    axis.axhline(0.05, color="black", linestyle="--", label="0.05% of the step")
    axis.set(xlabel="time from the phase start (ns)", ylabel="|error| (% of the step)", ylim=(1e-4, 200))
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "settling.png", dpi=110)
    plt.close(figure)


# TABLES

def where_corner(where):
    return where.split()[0]


def row_table(rows, specs):
    lines = ["| row | limit | min | typ (tt) | max | unit | corners | from |", "|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        found = rows.get(spec["name"], [])
        bound = f"{'at most' if 'max' in spec else 'at least'} {spec.get('max', spec.get('min')):g}"
        stretch = " (stretch)" if spec.get("stretch") else ""
        about = spec["about"][0].upper() + spec["about"][1:] + stretch
        if spec["name"] in CONDITIONS:
            about += f" ({CONDITIONS[spec['name']]})"
        source = SOURCES.get(spec["name"], TRANSISTORS)
        corners = ", ".join(spec.get("corners", ["all five"]))
        if "temp" in spec.get("at", {}):
            corners += f" at {spec['at']['temp']} C"
        if spec.get("samples"):
            corners += f", {spec['samples']} seeds"
        if not found:
            lines.append(f"| {about} | {bound} | not measured | | | {spec['unit']} | {corners} | {source} |")
            continue
        numbers = [value for _, value in found]
        typical = [value for where, value in found if where_corner(where) == "tt"]
        typ = f"{statistics.median(typical):.4g}" if typical else ""
        lines.append(f"| {about} | {bound} | {min(numbers):.4g} | {typ} | {max(numbers):.4g} | {spec['unit']} | {corners} | {source} |")
    return "\n".join(lines)


def trim_table(samples):
    lines = ["| corner at 27 C | offset sigma before trim | largest untrimmed offset | codes | step across 15/16 | step across 31/32 | worst drift |",
             "|---|---|---|---|---|---|---|"]
    for corner in ROOM_CORNERS:
        group = samples[corner]
        offsets = [sample["offset_untrimmed_mv"] for sample in group]
        codes = [int(sample["code"]) for sample in group]
        carry16 = [sample["step_carry16_mv"] for sample in group]
        carry32 = [sample["step_carry32_mv"] for sample in group]
        drift = max(sample["drift_mv"] for sample in group)
        lines.append(f"| {corner} ({len(group)} seeds) | {statistics.stdev(offsets):.3f} mV | {max(map(abs, offsets)):.3f} mV | "
                     f"{min(codes):+d} to {max(codes):+d} | {min(carry16):.3f} to {max(carry16):.3f} mV | "
                     f"{min(carry32):.3f} to {max(carry32):.3f} mV | {drift:.3f} mV |")
    return "\n".join(lines)


def area_table(drawn, counts, estimate):
    lines = ["| part | area | how |", "|---|---|---|"]
    total = 0.0
    for cell in DRAWN:
        part = drawn[cell] * counts.get(cell, 0)
        total += part
        lines.append(f"| {cell} x {counts.get(cell, 0)} | {part:.0f} um2 | drawn, {drawn[cell]:.1f} um2 each |")
    for kind in ("capacitors", "transistors", "resistors"):
        lines.append(f"| {kind} outside the drawn cells | {estimate[kind]:.0f} um2 | estimated from the devices |")
    total = (total + sum(estimate.values())) * WIRING
    lines.append(f"| whole filter | {total:.0f} um2 ({total / 1e6:.3f} mm2) | sum with {100 * (WIRING - 1):.0f}% for wiring, an estimate |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff"), help="sign-off output folder")
    parser.add_argument("--name", required=True, help="the run's name for the text, e.g. 'clean-clone CI'")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    out = Path(arguments.out)

    rows = values(run)
    samples = trim_samples(run)
    drawn, counts, estimate = filter_area(run)
    label = f"{arguments.name} on {commit(run)}"
    (out / "img").mkdir(parents=True, exist_ok=True)
    plot_response(run, out / "img")
    plot_trim(run, out / "img")
    plot_settling(run, out / "img")

    template = (ROOT / "tools" / "datasheet.md.in").read_text()
    text = template.format(run=label, rows=row_table(rows, limits()), trim=trim_table(samples),
                           area=area_table(drawn, counts, estimate))
    (out / "datasheet.md").write_text(text)
    print(f"wrote {out / 'datasheet.md'} from {label}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
