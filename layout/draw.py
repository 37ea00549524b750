import json
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

# LAYERS
# GDS numbers from the layer table of the SG13G2 Layout Rules (chapter 2)
ACTIV = 1
GATPOLY = 5
CONT = 6
NSD = 7
METAL1 = 8
PSD = 14
VIA1 = 19
VIA2 = 29
METAL3 = 30
NWELL = 31
THICKGATEOX = 44
VIA3 = 49
METAL4 = 50
VIA4 = 66
METAL5 = 67
TOPVIA1 = 125
TOPMETAL1 = 126
METAL2 = 10
TEXT = 25

METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}

GRID = 0.005
ROOT = Path(__file__).resolve().parent.parent


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1, datatype=0):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def label(cell, net, level, x, y):
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=METALS[level], texttype=TEXT))


# KIT DEVICES
def pcells(prefix, requests, layers=()):
    """Draws each requested PCell of the kit in one KLayout run and returns the cells by name, with the
    device layers and any others given."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    environment = dict(os.environ, KLAYOUT_PATH=f"{pdk}/ihp-sg13g2/libs.tech/klayout")
    with tempfile.TemporaryDirectory() as folder:
        spec, out = Path(folder) / "spec.json", Path(folder) / "pcells.gds"
        spec.write_text(json.dumps(requests))
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py"),
                        "-rd", f"spec={spec}", "-rd", f"out={out}"],
                       check=True, env=environment, stdout=subprocess.DEVNULL)
        library = gdstk.read_gds(str(out))
    found = {cell.name: cell for cell in library.cells}
    cells = {}
    for name in requests:
        if name not in found:
            raise SystemExit(f"error: KLayout drew no cell {name}")
        cell = found[name].copy(f"{prefix}_{name}")
        cell.flatten()
        cell.remove(*[shape for shape in cell.polygons if shape.layer not in KEPT | set(layers)])
        cell.remove(*cell.labels)
        cells[name] = cell
    return cells


# The PCells' own marker layers (TEXT, the thermal and substrate markers) carry no device and are dropped.
KEPT = {ACTIV, GATPOLY, CONT, NSD, METAL1, PSD, NWELL, THICKGATEOX, 36, METAL5, 129, TOPMETAL1, 2}


def mos_request(kind, width, length, fingers):
    return {"pcell": kind, "params": {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}}


# VIAS
def via(cell, x, y, low, high, pad=0.4):
    """A stack of vias from metal low to metal high at (x, y), with a pad on every metal between."""
    half = pad / 2
    for level in range(low, high + 1):
        if level == 1:
            box(cell, METAL1, x - 0.135, y - 0.145, x + 0.135, y + 0.145)
        else:
            box(cell, METALS[level], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        box(cell, VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def wire(cell, level, x0, y0, x1, y1, width=0.4):
    """A straight wire on one metal between two points on a line, ending half a width past each."""
    half = width / 2
    if abs(y1 - y0) < 1e-6:
        box(cell, METALS[level], min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    elif abs(x1 - x0) < 1e-6:
        box(cell, METALS[level], x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    else:
        raise ValueError("wires run straight")


# TRANSISTOR ROWS
class Mos:
    """A kit MOS PCell placed at (x, y), its fingers and strips given nets.

    Fingers are numbered from the left. strips has one net more than gates: strip k lies between
    fingers k - 1 and k. Gates of the net given as bottom are joined by a Metal1 bar under the
    device and the others by one above it. tracks maps a strip net to the height of its Metal2
    track over the device.
    """

    def __init__(self, cell, pcell, x, y, length, width, gates, strips, tracks, bottom):
        assert len(strips) == len(gates) + 1
        self.x, self.y, self.length, self.width = x, y, length, width
        self.pitch = length + 0.38
        self.right = x + len(gates) * self.pitch + 0.3
        cell.add(gdstk.Reference(pcell, (x, y)))
        self.bars = {}
        for k, gate in enumerate(gates):
            if gate is None:
                self.dummy(cell, k, 0 if k == 0 else k + 1)
        for side in ("bottom", "top"):
            chosen = [k for k, gate in enumerate(gates)
                      if gate is not None and (gate == bottom) == (side == "bottom")]
            if not chosen:
                continue
            nets = {gates[k] for k in chosen}
            assert len(nets) == 1, f"one gate net a side, not {nets}"
            level = y - 0.4 if side == "bottom" else y + width + 0.4
            for k in chosen:
                centre = self.gate_x(k)
                edge = y if side == "bottom" else y + width
                far = level - 0.16 if side == "bottom" else level + 0.16
                box(cell, GATPOLY, centre - length / 2, edge, centre + length / 2, far)
                box(cell, CONT, centre - 0.08, level - 0.08, centre + 0.08, level + 0.08)
            start, end = self.gate_x(chosen[0]) - 0.2, self.gate_x(chosen[-1]) + 0.2
            box(cell, METAL1, start, level - 0.13, end, level + 0.13)
            self.bars[nets.pop()] = (start, end, level)
        self.tracks = {}
        for net, height in tracks.items():
            track_y = y + height
            box(cell, METAL2, x, track_y - 0.25, self.right, track_y + 0.25)
            self.tracks[net] = track_y
            for k, strip in enumerate(strips):
                if strip == net:
                    via(cell, self.strip_x(k), track_y, 1, 2, pad=0.3)

    def dummy(self, cell, k, strip):
        """Ties a dummy finger's gate to one of its own strips under the device."""
        centre, level = self.gate_x(k), self.y - 0.4
        box(cell, GATPOLY, centre - self.length / 2, self.y, centre + self.length / 2, level - 0.16)
        box(cell, CONT, centre - 0.08, level - 0.08, centre + 0.08, level + 0.08)
        strip_x = self.strip_x(strip)
        box(cell, METAL1, strip_x - 0.08, level - 0.13, strip_x + 0.08, self.y + 0.1)
        box(cell, METAL1, min(strip_x - 0.08, centre - 0.13), level - 0.13,
            max(strip_x + 0.08, centre + 0.13), level + 0.13)

    def gate_x(self, k):
        return self.x + 0.34 + k * self.pitch + self.length / 2

    def strip_x(self, k):
        return self.x + 0.15 + k * self.pitch


def tie_ring(cell, x0, y0, x1, y1, nwell):
    """A tie ring whose Activ runs on the given outline, 0.4 um wide, with Metal1 and contacts."""
    width = 0.4
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        box(cell, ACTIV, sx0, sy0, sx1, sy1)
        box(cell, METAL1, sx0 + 0.07, sy0 + 0.07, sx1 - 0.07, sy1 - 0.07)
        if not nwell:
            box(cell, PSD, sx0 - 0.03, sy0 - 0.03, sx1 + 0.03, sy1 + 0.03)
        horizontal = sx1 - sx0 > sy1 - sy0
        start, stop = (sx0, sx1) if horizontal else (sy0 + width, sy1 - width)
        count = int((stop - start - 0.3) / 0.36)
        for index in range(count):
            along = start + 0.15 + 0.18 + index * 0.36 + ((stop - start - 0.3) - count * 0.36) / 2
            if horizontal:
                box(cell, CONT, along - 0.08, sy0 + 0.12, along + 0.08, sy0 + 0.28)
            else:
                box(cell, CONT, sx0 + 0.12, along - 0.08, sx0 + 0.28, along + 0.08)
    if nwell:
        box(cell, NWELL, x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)


# PORTS
PIN = 2  # pin datatype of every metal


def pins(cell, ports, width=0.4):
    """Brings each port of the cell straight out to the cell's bounding box as a pin.

    ports holds (net, metal, x, y, side) for each pin, side being "left", "right", "bottom" or
    "top": a wire runs from (x, y) to that side of the box, its last width is drawn again on the
    metal's pin datatype, and the net's label sits on it. The box is taken before the first pin,
    so pins are drawn after everything else.
    """
    (left, bottom), (right, top) = cell.bounding_box()
    half = width / 2
    for net, level, x, y, side in ports:
        layer = METALS[level]
        if side in ("left", "right"):
            edge, inward = (left, 1) if side == "left" else (right, -1)
            box(cell, layer, edge, y - half, x + inward * half, y + half)
            box(cell, layer, edge, y - half, edge + inward * width, y + half, datatype=PIN)
            label(cell, net, level, edge + inward * half, y)
        elif side in ("bottom", "top"):
            edge, inward = (bottom, 1) if side == "bottom" else (top, -1)
            box(cell, layer, x - half, edge, x + half, y + inward * half)
            box(cell, layer, x - half, edge, x + half, edge + inward * width, datatype=PIN)
            label(cell, net, level, x, edge + inward * half)
        else:
            raise ValueError(f"no side {side}")


def paired_strips(order, drains, source):
    """Strip nets of a row of finger pairs, each pair round a drain, with a dummy finger at each end.

    order names the device of each pair. Every pair has a source strip on both sides, so both ends
    of the active fingers are source strips, and the dummies' strips are all on the source.
    """
    strips = [source, source]
    for device in order:
        strips += [drains[device], source]
    return strips + [source]


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def shared_strips(devices, drains, source):
    """Strip nets of a row of fingers of several devices with one source, neighbours sharing a strip.

    devices names the device of each finger. A strip between two devices must be the source, so
    a device's fingers come in pairs around a drain except at the ends of the row.
    """
    strips = [drains[devices[0]]]
    for device in devices:
        if strips[-1] == source:
            strips.append(drains[device])
        else:
            assert strips[-1] == drains[device], "fingers of two devices would share a drain"
            strips.append(source)
    return strips


# rppd needs SalBlock (28), its resistor marker (52), EXTBlock (111) and PolyRes (128), which pcells
# drops unless asked to keep them.
RESISTOR_LAYERS = {28, 52, 111, 128}
