#!/usr/bin/env python3
"""Estimate of the input pair's n-well capacitance, which neither netlist holds, and its effect on the tail node."""
import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import gdstk

import nodecaps

NWELL = (31, 0)
FREQUENCY = nodecaps.FREQUENCY


def well(gds, point):
    """Area (um2) and perimeter (um) of the n-well piece of the top cell that holds point."""
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if len(tops) != 1:
        raise nodecaps.CapsError(f"{gds} needs one top cell")
    polygons = tops[0].get_polygons(layer=NWELL[0], datatype=NWELL[1])
    pieces = [piece for piece in gdstk.boolean(polygons, [], "or", precision=1e-4) if piece.contain(point)]
    if len(pieces) != 1:
        raise nodecaps.CapsError(f"no single n-well piece holds {point}")
    return pieces[0].area(), pieces[0].perimeter()


def sides(area, perimeter):
    """Length and width of the rectangle with this area and perimeter."""
    half = perimeter / 4
    root = half * half - area
    if root < 0:
        raise nodecaps.CapsError("the well is too round for a rectangle of its area and perimeter")
    return half + math.sqrt(root), half - math.sqrt(root)


def junction(area, perimeter, voltages, top, folder):
    """Capacitance (fF) of the kit's n-well to substrate diode (ddnwpsub) at each reverse voltage."""
    length, width = sides(area, perimeter)
    models = nodecaps.KIT / "models"
    lines = ["n-well junction", top, f".include {models}/diodes.lib",
             f"xwell w 0 ddnwpsub l={length:.4f}u w={width:.4f}u ab={area:.4f}p pb={perimeter:.4f}u xd=0 mf=1"
             f" scaling=1e-6 xds=0 pbs={perimeter:.4f} abus={area:.4f}",
             "vwell w 0 dc 0 ac 1", ".control", "set num_threads=1"]
    for index, voltage in enumerate(voltages):
        lines += [f"alter vwell dc = {voltage:.6g}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c{index} = -imag(i(vwell)) / (2 * pi * {FREQUENCY:g}) * 1e15", f"print c{index}"]
    lines += [".endc", ".end", ""]
    output = nodecaps.ngspice("\n".join(lines), folder, "well")
    found = dict(re.findall(r"^c(\d+) = (\S+)$", output, re.M))
    if len(found) != len(voltages):
        raise nodecaps.CapsError("the well run printed too few capacitances")
    return [float(found[str(index)]) for index in range(len(voltages))]


def tail_node(name, nets, voltages, top, folder):
    """The tail node driven at 100 MHz with every other net held: its capacitance (fF), its whole
    conductance (S) and the tail source's own output conductance, read in the vdd source (S)."""
    lines = ["tail node", top, ".include ota.spice", f"xota {' '.join(f'h_{net}' for net in nets)} {name}"]
    lines += [f"v_{net} h_{net} 0 dc {voltages[net]:.6g} ac {1 if net == 'tail' else 0}" for net in nets]
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"let c_tail = -imag(i(v_tail)) / (2 * pi * {FREQUENCY:g}) * 1e15",
              "let g_tail = -real(i(v_tail))", "let g_source = real(i(v_vdd))",
              "print c_tail g_tail g_source", ".endc", ".end", ""]
    output = nodecaps.ngspice("\n".join(lines), folder, "tail")
    found = dict(re.findall(r"^(\S+) = (\S+)$", output, re.M))
    try:
        return float(found["c_tail"]), float(found["g_tail"]), float(found["g_source"])
    except KeyError as missing:
        raise nodecaps.CapsError(f"the tail run printed no {missing}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/ota.gds")
    parser.add_argument("--netlist", default="build/extracted/ota.spice")
    parser.add_argument("--at", default="0,17.5", help="a point inside the pair's n-well, in um")
    parser.add_argument("--process", default="tt", choices=("tt", "ss", "ff"))
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args(argv)

    point = tuple(float(part) for part in args.at.split(","))
    area, perimeter = well(args.gds, point)
    netlist, name, nets = nodecaps.opened(Path(args.netlist).read_text())
    if "tail" not in nets:
        raise nodecaps.CapsError("the netlist has no net tail")
    top = nodecaps.header(args.process, args.vdd, args.temp)
    with tempfile.TemporaryDirectory() as folder:
        voltages = nodecaps.bias(netlist, name, nets, top, folder)
        bias = voltages["tail"] - voltages["vss"]
        at_zero, at_bias = junction(area, perimeter, [0.0, bias], top, folder)
        extracted, conductance, source = tail_node(name, nets, voltages, top, folder)

    print(f"{args.gds} at {args.process}, {args.vdd:g} V, {args.temp:g} C")
    print(f"pair n-well: {area:.1f} um2, {perimeter:.1f} um of edge")
    print(f"well to substrate: {at_zero:.1f} fF at 0 V, {at_bias:.1f} fF at the tail's {bias:.3f} V")
    print(f"tail node as extracted: {extracted:.1f} fF, {conductance * 1e3:.3f} mS to the held nets")
    print(f"tail source output resistance: {1 / source / 1e6:.3f} MOhm")
    for what, capacitance in (("as extracted", extracted), ("with the well", extracted + at_bias)):
        pole = source / (2 * math.pi * capacitance * 1e-15)
        follower = capacitance * 1e-15 / conductance
        print(f"{what}: tail impedance pole {pole / 1e3:.1f} kHz, tail time constant {follower * 1e12:.1f} ps")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (nodecaps.CapsError, OSError) as error:
        print(f"wellcap.py: error: {error}", file=sys.stderr)
        sys.exit(2)
