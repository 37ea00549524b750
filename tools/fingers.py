#!/usr/bin/env python3
"""Magic's extracted netlist with the parallel fingers of each transistor merged into one device."""
import re
import sys
from pathlib import Path

# Magic writes every finger as a device of its own, which puts about 100 PSP evaluations in each OTA
# against 13 in the schematic, and the clocked filter then runs 1.7 times slower. Fingers that share
# model, length and all four nets are one device with ng fingers: widths, junction areas and
# perimeters add up, and a finger drawn the other way round adds its drain to the source side.
# Wiring capacitors and every other line pass through unchanged.
SUMMED = ("w", "ad", "as", "pd", "ps")
SIDES = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"value {text!r} is not a number with a unit prefix")
    return float(match[1]) * UNITS[match[2]]


def device(line):
    """Nets, model and parameters of a transistor line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unparsed field {field!r} in: {line}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"transistor without {key}: {line}")
    if "ng" in parameters or "m" in parameters:
        raise NetlistError(f"transistor already has fingers or a multiplier: {line}")
    return {"name": fields[0], "nets": fields[1:5], "model": fields[5], "parameters": parameters}


def merge(lines):
    out = []
    groups = {}
    for line in lines:
        found = device(line)
        if found is None:
            out.append(line)
            continue
        drain, gate, source, bulk = found["nets"]
        others = tuple(sorted((key, text) for key, text in found["parameters"].items() if key not in SUMMED))
        key = (found["model"], gate, bulk, frozenset((drain, source)), others)
        if key not in groups:
            groups[key] = {"nets": found["nets"], "model": found["model"], "others": others, "count": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0), "at": len(out)}
            out.append(None)
        group = groups[key]
        flipped = drain != group["nets"][0]
        group["count"] += 1
        for name in SUMMED:
            target = SIDES[name] if flipped and name in SIDES else name
            group["sums"][target] += value(found["parameters"].get(name, "0"))

    for index, group in enumerate(groups.values()):
        sums = group["sums"]
        text = [f"Xf{index}", *group["nets"], group["model"], f"w={sums['w']:.6g}", f"ng={group['count']}"]
        text += [f"{name}={sums[name]:.6g}" for name in ("ad", "as", "pd", "ps")]
        text += [f"{key}={entry}" for key, entry in group["others"]]
        out[group["at"]] = " ".join(text)
    return out, sum(group["count"] for group in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        raise NetlistError("usage: fingers.py EXTRACTED.spice OUT.spice")
    source, target = Path(argv[1]), Path(argv[2])
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source} holds no subcircuit")
    merged, fingers, devices = merge(lines)
    if fingers == 0:
        raise NetlistError(f"{source} holds no transistor")
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {source.name} with parallel fingers merged by tools/fingers.py: {fingers} fingers, {devices} devices"
    target.write_text("\n".join([header, *merged]) + "\n")
    print(header.lstrip("* "))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NetlistError, OSError) as error:
        print(f"fingers.py: error: {error}", file=sys.stderr)
        sys.exit(1)
