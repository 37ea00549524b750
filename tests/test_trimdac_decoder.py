import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PINS = ("trim_s", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
UNIT_WIDTH = 1.2e-6


# NETLIST
def subcircuits(text):
    """{name: (ports, [instance lines])} of every .subckt in a SPICE text."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
        lines = [line.split("$")[0].split() for line in match[3].splitlines()]
        found[match[1].lower()] = (match[2].split(), [line for line in lines if line and line[0][0] in "xX"])
    return found


def width(fields):
    for field in fields:
        if field.lower().startswith("w="):
            number = re.fullmatch(r"w=([\d.]+)u", field.lower())
            return float(number[1]) * 1e-6
    raise ValueError(f"no width in {' '.join(fields)}")


def flatten(cells, name, nets, prefix=""):
    """Transistors of a subcircuit as (kind, drain, gate, source, width), with inner nets prefixed."""
    ports, lines = cells[name]
    mapping = dict(zip(ports, nets))
    devices = []
    for fields in lines:
        model = next((field for field in fields if field.lower() in cells or field.startswith("sg13_hv_")), None)
        if model is None:
            raise ValueError(f"no model in {' '.join(fields)}")
        at = fields.index(model)
        connected = [mapping.get(net, f"{prefix}{net}") for net in fields[1:at]]
        if model.startswith("sg13_hv_"):
            devices.append((model[-4:], *connected[:3], width(fields[at + 1:])))
        else:
            devices += flatten(cells, model.lower(), connected, f"{prefix}{fields[0]}.")
    return devices


# SWITCH LEVEL
def groups(devices, known):
    """Nets joined by conducting transistors whose gates are at known logic levels."""
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for kind, drain, gate, source, _ in devices:
        level = known.get(gate)
        if level is not None and level == (kind == "nmos"):
            parent[root(drain)] = root(source)
    return root


def levels(devices, pins):
    """Every logic net's level for the pin levels given, from the pull-up and pull-down paths."""
    known = dict(pins, vdd=1, vss=0)
    for _ in range(len(devices)):
        root = groups(devices, known)
        rails = {root("vdd"): 1, root("vss"): 0}
        if len(rails) < 2:
            raise AssertionError(f"vdd and vss are joined at {pins}")
        settled = {net: rails[root(net)] for kind, drain, _, source, _ in devices for net in (drain, source)
                   if root(net) in rails}
        if all(known.get(net) == level for net, level in settled.items()):
            return known, root
        known.update(settled)
    raise AssertionError("the logic does not settle")


def units_to_y(devices, code):
    magnitude = abs(code)
    pins = {"trim_s": int(code < 0)}
    pins.update({f"trim{bit}": magnitude >> bit & 1 for bit in range(6)})
    known, root = levels(devices, pins)
    to_y = to_x = 0
    for kind, drain, gate, source, size in devices:
        if kind != "pmos" or gate != "idac" or source != "vdd" or drain in ("idac", "cmd"):
            continue
        joined = {net for net in ("cp", "cn") if root(net) == root(drain)}
        assert len(joined) == 1, f"code {code}: {drain} reaches {sorted(joined) or 'neither fold'}"
        units = round(size / UNIT_WIDTH)
        if "cn" in joined:
            to_y += units
        else:
            to_x += units
    return to_y, to_x


@pytest.fixture(scope="module")
def devices():
    cells = subcircuits((ROOT / "cells" / "trimdac.sp").read_text())
    ports = cells["trimdac"][0]
    return flatten(cells, "trimdac", ports)


# Each code from -63 to +63 steers 63 + code of the 126 units to y (foldn), every unit to exactly one
# fold node, so the common-mode current is the same at every code.
@pytest.mark.parametrize("code", range(-63, 64))
def test_code_steers_its_units(devices, code):
    assert units_to_y(devices, code) == (63 + code, 63 - code)


def test_reference_and_copy_are_63_units(devices):
    for drain in ("idac", "cmd"):
        total = sum(size for _, node, gate, source, size in devices
                    if node == drain and gate == "idac" and source == "vdd")
        assert round(total / UNIT_WIDTH) == 63


def test_a_floating_gate_is_found():
    text = ".subckt trimdac a y vdd vss\nxmp y a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1\n.ends\n"
    devices = flatten(subcircuits(text), "trimdac", ["a", "y", "vdd", "vss"])
    known, _ = levels(devices, {"a": 1})
    assert "y" not in known
