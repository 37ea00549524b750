#!/usr/bin/env python3
"""Measures the latch-up tie distance (LU.b) and the wide-line spacing of the SG13G2 Layout Rules."""
import argparse
import bisect
import sys
from collections import defaultdict

import gdstk

# LAYERS
# GDS numbers from the layer table of the SG13G2 Layout Rules (chapter 2)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# RULES
# (name, layer, line wider than, parallel run longer than, least space), in um
SPACING = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
    *[(f"M{n}.e", layer, 0.39, 1.0, 0.24) for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))],
    *[(f"M{n}.f", layer, 10.0, 10.0, 0.6) for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))],
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]
TIE_REACH = 20.0  # LU.b
FIGURE_REACH = 5  # figures look this many times the least space out

NM = 1000


class Unreadable(Exception):
    pass


def nm(value):
    return int(round(value * NM))


# READING
def read(path, top=None):
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise Unreadable(f"{path}: {error}") from None
    if top:
        found = [cell for cell in library.cells if cell.name == top]
        if not found:
            raise Unreadable(f"{path}: no cell {top}")
        return found[0]
    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Unreadable(f"{path}: needs one top cell, found {names}")
    return tops[0]


def shapes(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def union(polygons):
    return gdstk.boolean(polygons, [], "or", precision=1e-4) if polygons else []


# BOUNDARIES
def boundary(polygons):
    """Outline of a union as runs on axis lines: {(axis, coordinate): [(start, end, outward)]} in nm.

    axis "x" holds vertical edges at x = coordinate; outward is +1 or -1 along the other axis.
    Opposite edges on the same segment cancel, which removes the cuts that gdstk leaves in
    polygons with holes.
    """
    events = defaultdict(lambda: defaultdict(int))
    for polygon in polygons:
        points = [(nm(x), nm(y)) for x, y in polygon.points]
        area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
        turn = 1 if area > 0 else -1
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            if x0 == x1 and y0 != y1:
                outward = turn if y1 > y0 else -turn
                key, low, high = ("x", x0), min(y0, y1), max(y0, y1)
            elif y0 == y1 and x0 != x1:
                outward = -turn if x1 > x0 else turn
                key, low, high = ("y", y0), min(x0, x1), max(x0, x1)
            elif x0 == x1 and y0 == y1:
                continue
            else:
                raise Unreadable(f"an edge from ({x0 / NM}, {y0 / NM}) to ({x1 / NM}, {y1 / NM}) is not Manhattan")
            events[key][low] += outward
            events[key][high] -= outward
    runs = {}
    for key, steps in events.items():
        level, start, found = 0, None, []
        for position in sorted(steps):
            if level and start is not None and position > start:
                found.append((start, position, 1 if level > 0 else -1))
            level += steps[position]
            start = position
        merged = []
        for run in found:
            if merged and merged[-1][1] == run[0] and merged[-1][2] == run[2]:
                merged[-1] = (merged[-1][0], run[1], run[2])
            else:
                merged.append(run)
        if merged:
            runs[key] = merged
    return runs


def overlap(first, second):
    return max(first[0], second[0]), min(first[1], second[1])


def subtract(interval, cuts):
    pieces = [interval]
    for low, high in cuts:
        pieces = [part for start, end in pieces
                  for part in ((start, min(end, low)), (max(start, high), end)) if part[1] > part[0]]
    return pieces


# WIDE-LINE SPACING
def wide_spacing(cell, rule):
    return facing_runs(cell, rule, rule[4])


def facing_runs(cell, rule, reach):
    """Runs longer than the rule's beside its wide lines, at a space under reach.

    A line drawn in pieces has long sides broken into short edges a few nm apart, and so may its
    neighbour. The parts of one shape's side that face a wide line are therefore joined into one
    run where they meet end to end, whichever edges they lie on, and the run is judged as a whole
    at its least space.
    """
    name, layer, width, run, space = rule
    metal = union(shapes(cell, layer))
    if not metal:
        return []
    half = width / 2
    wide = gdstk.offset(gdstk.offset(metal, -half, join="miter", precision=1e-4), half, join="miter", precision=1e-4)
    if not wide:
        return []
    outline = defaultdict(list)
    for index, polygon in enumerate(metal):
        for key, runs in boundary([polygon]).items():
            outline[key] += [(start, end, outward, index) for start, end, outward in runs]
    wide_outline = boundary(wide)
    boxes = [(polygon, polygon.bounding_box()) for polygon in metal]
    lines = defaultdict(list)
    for axis, coordinate in outline:
        lines[axis].append(coordinate)
    for axis in lines:
        lines[axis].sort()
    least, longest = nm(reach), nm(run)

    # FACING PARTS
    parts = defaultdict(list)
    for (axis, coordinate), wide_runs in wide_outline.items():
        edges = []
        for wide_run in wide_runs:
            for start, end, outward, _ in outline.get((axis, coordinate), []):
                if outward == wide_run[2]:
                    low, high = overlap(wide_run, (start, end))
                    if high > low:
                        edges.append((low, high, outward))
        for low, high, outward in edges:
            positions = lines[axis]
            if outward > 0:
                window = positions[bisect.bisect_right(positions, coordinate):bisect.bisect_left(positions, coordinate + least)]
            else:
                window = positions[bisect.bisect_right(positions, coordinate - least):bisect.bisect_left(positions, coordinate)]
            for other in window:
                for start, end, facing, index in outline[(axis, other)]:
                    if facing != -outward:
                        continue
                    shared = overlap((low, high), (start, end))
                    if shared[1] <= shared[0]:
                        continue
                    near, far = sorted((coordinate, other))
                    for part in free(boxes, axis, near, far, shared):
                        parts[(index, axis, facing)].append((part[0], part[1], near, far))

    # RUNS
    # Parts join where one ends exactly where the next begins, as along a jogged side. Parts that
    # overlap along the line lie on different sides of the shape and stay apart.
    found = []
    for (index, axis, facing), pieces in parts.items():
        runs = []
        for low, high, near, far in sorted(set(pieces)):
            joined = next((run for run in runs if run[1] == low), None)
            if joined:
                joined[1] = high
                joined[2].append((far - near, near, far))
            else:
                runs.append([low, high, [(far - near, near, far)]])
        for low, high, gaps in runs:
            if high - low > longest:
                _, near, far = min(gaps)
                found.append(violation(name, axis, near, far, (low, high)))
    return sorted(set(found))


def free(boxes, axis, near, far, shared):
    """Parts of a parallel run that see each other across the gap, with no metal between."""
    if axis == "x":
        corners = ((near / NM, shared[0] / NM), (far / NM, shared[1] / NM))
    else:
        corners = ((shared[0] / NM, near / NM), (shared[1] / NM, far / NM))
    (gx0, gy0), (gx1, gy1) = corners
    nearby = [polygon for polygon, ((bx0, by0), (bx1, by1)) in boxes
              if bx0 < gx1 and bx1 > gx0 and by0 < gy1 and by1 > gy0]
    if not nearby:
        return [shared]
    inside = gdstk.boolean(gdstk.rectangle(*corners), nearby, "and", precision=1e-4)
    cuts = []
    for piece in inside:
        if piece.area() <= 1e-9:
            continue
        (px0, py0), (px1, py1) = piece.bounding_box()
        cuts.append((nm(py0), nm(py1)) if axis == "x" else (nm(px0), nm(px1)))
    return subtract(shared, cuts)


def violation(name, axis, near, far, part):
    middle = (near + far) / 2 / NM, (part[0] + part[1]) / 2 / NM
    where = middle if axis == "x" else middle[::-1]
    return (name, (far - near) / NM, (part[1] - part[0]) / NM, round(where[0], 3), round(where[1], 3))


# LATCH-UP TIES
def substrate_activ(cell):
    """N+ Activ outside NWell, and the substrate ties.

    N+ under PWell:Block is still in the substrate and needs its tie. A tie is a pSD Activ island
    outside NWell and PWell:Block that holds a contact under Metal1, since a bare P+ island ties
    nothing.
    """
    activ = shapes(cell, ACTIV)
    if not activ:
        return [], []
    nwell = shapes(cell, NWELL)
    substrate = gdstk.boolean(activ, nwell, "not", precision=1e-4)
    n_plus = gdstk.boolean(substrate, shapes(cell, PSD) + shapes(cell, NSD_BLOCK), "not", precision=1e-4)
    outside_wells = gdstk.boolean(activ, nwell + shapes(cell, PWELL_BLOCK), "not", precision=1e-4)
    islands = gdstk.boolean(outside_wells, shapes(cell, PSD), "and", precision=1e-4)
    contacts = gdstk.boolean(shapes(cell, CONT), shapes(cell, METAL1), "and", precision=1e-4)
    return n_plus, [island for island in islands if touches(island, contacts)]


def touches(polygon, others):
    """Whether polygon shares area with any of others."""
    (x0, y0), (x1, y1) = polygon.bounding_box()
    for other in others:
        (ox0, oy0), (ox1, oy1) = other.bounding_box()
        if ox0 < x1 and ox1 > x0 and oy0 < y1 and oy1 > y0:
            if any(piece.area() > 1e-9 for piece in gdstk.boolean(polygon, other, "and", precision=1e-4)):
                return True
    return False


def tie_distance(cell):
    """N+ Activ in the substrate farther than 20 um from every substrate tie (LU.b)."""
    n_plus, ties = substrate_activ(cell)
    if not n_plus:
        return []
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=1e-3, precision=1e-4) if ties else []
    far = gdstk.boolean(n_plus, reach, "not", precision=1e-4) if reach else n_plus
    found = []
    for piece in far:
        if piece.area() < 1e-6:
            continue
        (x0, y0), (x1, y1) = piece.bounding_box()
        found.append(("LU.b", round(piece.area(), 4), round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)))
    return sorted(found)


def farthest_from_tie(cell, step=0.01):
    """Greatest distance from any part of N+ Activ in the substrate to a substrate tie, to step um."""
    n_plus, ties = substrate_activ(cell)
    if not n_plus:
        return None
    if not ties:
        return float("inf")
    (x0, y0), (x1, y1) = cell.bounding_box()
    low, high = 0.0, ((x1 - x0) ** 2 + (y1 - y0) ** 2) ** 0.5 + step
    while high - low > step:
        middle = (low + high) / 2
        reach = gdstk.offset(ties, middle, join="round", tolerance=1e-3, precision=1e-4)
        left = [piece for piece in gdstk.boolean(n_plus, reach, "not", precision=1e-4) if piece.area() >= 1e-6]
        low, high = (middle, high) if left else (low, middle)
    return high


# REPORT
def check(path, top=None):
    cell = read(path, top)
    lines, figures = [], []
    for rule in SPACING:
        name, layer, width, run, space = rule
        for name, gap, length, x, y in wide_spacing(cell, rule):
            lines.append(f"{name}: space {gap:.3f} um over a run of {length:.3f} um at ({x:.3f}, {y:.3f})")
        near = facing_runs(cell, rule, FIGURE_REACH * space)
        if near:
            gap, length = min((gap, -length) for _, gap, length, *_ in near)
            figures.append(f"{name} least space beside a line wider than {width:g} um: {gap:.3f} um over {-length:.3f} um (at least {space:g})")
        else:
            figures.append(f"{name} least space beside a line wider than {width:g} um: none within {FIGURE_REACH * space:g} um")
    for name, area, x, y in tie_distance(cell):
        lines.append(f"{name}: {area:.4f} um2 of N+ Activ more than {TIE_REACH:g} um from a substrate tie, round ({x:.3f}, {y:.3f})")
    farthest = farthest_from_tie(cell)
    if farthest is None:
        figures.append("LU.b farthest N+ Activ from a substrate tie: no N+ Activ in the substrate")
    elif farthest == float("inf"):
        figures.append("LU.b farthest N+ Activ from a substrate tie: no contacted tie")
    else:
        figures.append(f"LU.b farthest N+ Activ from a substrate tie: {farthest:.2f} um (at most {TIE_REACH:g})")
    return cell.name, lines, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="cell to check, where the file has several top cells")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        try:
            name, lines, figures = check(path, args.top)
        except Unreadable as error:
            print(f"error: {error}")
            status = 2
            continue
        for line in figures + lines:
            print(f"{name}: {line}")
        print(f"{name}: {len(lines)} violations of LU.b and the wide-line spacing" if lines else f"{name}: clean")
        if lines and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
