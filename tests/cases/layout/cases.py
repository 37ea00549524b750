"""Small layouts for the tests of layout/rules.py, each written as NAME.gds into a folder."""
import sys
from pathlib import Path

import gdstk

ACTIV, CONT, PSD, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (14, 0), (31, 0), (46, 21)
METAL1, METAL2, METAL3, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)


def rect(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def tie(contact=True, metal=True):
    """A 1 um P+ island at the origin, by default contacted to Metal1."""
    shapes = [rect(ACTIV, 0, 0, 1, 1), rect(PSD, -0.03, -0.03, 1.03, 1.03)]
    if contact:
        shapes.append(rect(CONT, 0.42, 0.42, 0.58, 0.58))
    if metal:
        shapes.append(rect(METAL1, 0.1, 0.1, 0.9, 0.9))
    return shapes


def pair(layer, wide, gap, low, high, width=0.16):
    """A wide line from the origin and a line of the given width at gap beside it, from low to high."""
    x0, y0, x1, y1 = wide
    return [rect(layer, *wide), rect(layer, x1 + gap, low, x1 + gap + width, high)]


def pieces(layer, x0, x1, low, high, count, step):
    """A line from x0 to x1 drawn as count pieces between low and high, every other piece moved
    step to the right, so its long sides are broken into pieces."""
    length = (high - low) / count
    return [rect(layer, x0 + step * (index % 2), low + index * length, x1 + step * (index % 2),
                 low + (index + 1) * length) for index in range(count)]


def turned(polygons):
    return [polygon.rotate(1.5707963267948966) for polygon in polygons]


CASES = {
    # LU.b
    "lu_near": tie() + [rect(ACTIV, 10, 0, 15, 1)],
    "lu_far": tie() + [rect(ACTIV, 10, 0, 25, 1)],
    "lu_far_left": tie() + [rect(ACTIV, -24, 0, -9, 1)],
    "lu_near_left": tie() + [rect(ACTIV, -14, 0, -9, 1)],
    "lu_in_nwell": tie() + [rect(ACTIV, 10, 0, 25, 1), rect(NWELL, 9, -1, 26, 2)],
    "lu_p_plus": tie() + [rect(ACTIV, 10, 0, 25, 1), rect(PSD, 9.9, -0.1, 25.1, 1.1)],
    "lu_no_tie": [rect(ACTIV, 0, 0, 1, 1)],
    "lu_under_block": tie() + [rect(ACTIV, 30, 0, 31, 1), rect(PWELL_BLOCK, 29, -1, 32, 2)],
    "lu_under_block_near": tie() + [rect(ACTIV, 14, 0, 15, 1), rect(PWELL_BLOCK, 13, -1, 16, 2)],
    "lu_bare_tie": tie(contact=False, metal=False) + [rect(ACTIV, 10, 0, 15, 1)],
    "lu_tie_no_metal": tie(metal=False) + [rect(ACTIV, 10, 0, 15, 1)],
    # M1.e
    "m1e_close": pair(METAL1, (0, 0, 0.5, 5), 0.2, 1, 4),
    "m1e_clear": pair(METAL1, (0, 0, 0.5, 5), 0.22, 1, 4),
    "m1e_short_run": pair(METAL1, (0, 0, 0.5, 5), 0.2, 1, 1.9),
    "m1e_narrow": pair(METAL1, (0, 0, 0.3, 5), 0.2, 1, 4, width=0.3),
    "m1e_turned": turned(pair(METAL1, (0, 0, 0.5, 5), 0.21, 1, 3)),
    "m1e_turned_clear": turned(pair(METAL1, (0, 0, 0.5, 5), 0.22, 1, 3)),
    "m1e_pieces": pieces(METAL1, -0.01, 0.49, 0, 3.6, 4, 0.01) + [rect(METAL1, 0.7, 0, 0.86, 3.6)],
    "m1e_pieces_clear": pieces(METAL1, -0.01, 0.49, 0, 3.6, 4, 0.01) + [rect(METAL1, 0.72, 0, 0.88, 3.6)],
    "m1e_pieces_short": [rect(METAL1, 0, 0, 0.5, 5)] + pieces(METAL1, 0.7, 0.86, 1, 1.9, 2, 0.01),
    "m1e_pieces_neighbour": [rect(METAL1, 0, 0, 0.5, 5)] + pieces(METAL1, 0.7, 0.86, 1, 4, 4, 0.01),
    "m1e_pieces_neighbour_clear": [rect(METAL1, 0, 0, 0.5, 5)] + pieces(METAL1, 0.72, 0.88, 1, 4, 4, 0.01),
    "m1e_left": [rect(METAL1, 0, 0, 0.5, 5), rect(METAL1, -0.36, 1, -0.2, 4)],
    "m1e_left_clear": [rect(METAL1, 0, 0, 0.5, 5), rect(METAL1, -0.38, 1, -0.22, 4)],
    "m1e_pad_on_line": [rect(METAL1, 0, 0, 0.5, 5), rect(METAL1, -0.1, 2, 0.6, 2.5)],
    "m1e_frame": [rect(METAL1, 0, 0, 6, 1), rect(METAL1, 0, 5, 6, 6), rect(METAL1, 0, 0, 1, 6),
                  rect(METAL1, 5, 0, 6, 6), rect(METAL1, 2, 1.2, 4, 1.36)],
    "m1e_frame_clear": [rect(METAL1, 0, 0, 6, 1), rect(METAL1, 0, 5, 6, 6), rect(METAL1, 0, 0, 1, 6),
                        rect(METAL1, 5, 0, 6, 6), rect(METAL1, 2, 1.22, 4, 1.38)],
    "m1e_empty_frame": [rect(METAL1, 0, 0, 6, 1), rect(METAL1, 0, 5, 6, 6), rect(METAL1, 0, 0, 1, 6),
                        rect(METAL1, 5, 0, 6, 6)],
    # M1.f
    "m1f_close": pair(METAL1, (0, 0, 11, 20), 0.5, 2, 15),
    "m1f_clear": pair(METAL1, (0, 0, 11, 20), 0.6, 2, 15),
    # Mn.e on Metal2
    "m2e_close": pair(METAL2, (0, 0, 0.4, 5), 0.23, 1, 4, width=0.2),
    "m2e_clear": pair(METAL2, (0, 0, 0.4, 5), 0.24, 1, 4, width=0.2),
    "m2e_narrow": pair(METAL2, (0, 0, 0.39, 5), 0.23, 1, 4, width=0.2),
    "m5e_close": pair(METAL5, (0, 0, 0.4, 5), 0.23, 1, 4, width=0.2),
    "m5e_clear": pair(METAL5, (0, 0, 0.4, 5), 0.24, 1, 4, width=0.2),
    # Mn.f on Metal3
    "m3f_close": pair(METAL3, (0, 0, 11, 20), 0.5, 2, 15, width=0.2),
    "m3f_clear": pair(METAL3, (0, 0, 11, 20), 0.6, 2, 15, width=0.2),
    "m3f_short_run": pair(METAL3, (0, 0, 11, 20), 0.5, 2, 11.9, width=0.2),
    # TM2.bR
    "tm2_close": pair(TOPMETAL2, (0, 0, 6, 60), 4.5, 2, 57, width=2),
    "tm2_clear": pair(TOPMETAL2, (0, 0, 6, 60), 5.0, 2, 57, width=2),
    "tm2_short_run": pair(TOPMETAL2, (0, 0, 6, 60), 4.5, 2, 47, width=2),
}


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, polygons in CASES.items():
        library = gdstk.Library()
        cell = library.new_cell(name)
        cell.add(*polygons)
        paths[name] = folder / f"{name}.gds"
        library.write_gds(str(paths[name]))
    return paths


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent / "gds")
