import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import trimdac  # noqa: E402

UNIT_WIDTH = 1.2


def centre():
    rows = [trimdac.row_y(row) for row in range(trimdac.ROWS)]
    return trimdac.ARRAY_RIGHT / 2, (min(rows) + max(rows)) / 2 + trimdac.UNIT_W / 2


def centroid(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


@pytest.fixture(scope="module")
def fingers():
    return trimdac.unit_fingers()


# The schematic's unit sources, reference and copy, in units of 1.2 x 10 um
@pytest.fixture(scope="module")
def schematic():
    text = (ROOT / "cells" / "trimdac.sp").read_text()
    units = {}
    for drain, width in re.findall(r"(?m)^xm\w+ (\w+) idac vdd vdd sg13_hv_pmos w=([\d.]+)u l=10u", text):
        units[drain] = units.get(drain, 0) + round(float(width) / UNIT_WIDTH)
    return units


def test_array_holds_every_unit_of_the_schematic(fingers, schematic):
    assert {net: len(points) for net, points in fingers.items()} == schematic


def test_groups_of_four_or_more_have_their_centroid_at_the_centre(fingers):
    x0, y0 = centre()
    for net, points in fingers.items():
        if len(points) >= 4 and net not in ("idac", "cmd"):
            x, y = centroid(points)
            assert abs(x - x0) < 1e-6 and abs(y - y0) < 1e-6, net


def test_small_groups_of_the_halves_mirror_each_other(fingers):
    x0, y0 = centre()
    for bit in (0, 1):
        xa, ya = centroid(fingers[f"ua{bit}"])
        xb, yb = centroid(fingers[f"ub{bit}"])
        assert xa + xb == pytest.approx(2 * x0) and ya + yb == pytest.approx(2 * y0)


def test_reference_is_spread_over_the_array(fingers):
    rows = {y for _, y in fingers["idac"]}
    columns = {x for x, _ in fingers["idac"]}
    assert len(rows) >= 15 and len(columns) >= 4
