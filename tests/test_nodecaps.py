import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import nodecaps  # noqa: E402
import wellcap  # noqa: E402

NETLIST = """* ota, extracted by Magic
.subckt pair inp inn foldp foldn vdd
X0 tail inp foldp tail sg13_hv_pmos ad=1.9p pd=10.38u as=2.5p ps=12u w=10u l=0.5u pre_layout=0
X1 foldp inp tail tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X2 tail inn foldn tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
Cw0 foldp loadn 1.5e-15
Cw1 foldp vdd 0.5f
.ends pair
"""


def test_inner_nets_become_ports():
    text, name, nets = nodecaps.opened(NETLIST)
    assert name == "pair"
    assert nets == ["inp", "inn", "foldp", "foldn", "vdd", "loadn", "tail"]
    assert ".subckt pair inp inn foldp foldn vdd loadn tail" in text.splitlines()


def test_wiring_adds_both_ends():
    wires = nodecaps.wiring(NETLIST)
    assert wires["foldp"] == pytest.approx(2.0e-15)
    assert wires["loadn"] == pytest.approx(1.5e-15)


def test_junctions_follow_the_drain():
    sides = nodecaps.junctions(NETLIST)
    # X0 names tail first, so its source area of 2.5 is the foldp side's
    assert sides["inp"] == pytest.approx({"drain": 2.5 + 1.9, "source": 1.9 + 1.9})
    assert sides["inn"] == pytest.approx({"drain": 1.9, "source": 1.9})


def test_two_subcircuits_are_refused():
    with pytest.raises(nodecaps.CapsError):
        nodecaps.opened(NETLIST + NETLIST)


def test_spread_is_relative_to_the_mean():
    assert nodecaps.spread(101, 99) == pytest.approx(2.0)


def test_well_piece_and_its_rectangle(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("top")
    cell.add(gdstk.rectangle((0, 0), (40, 10), layer=31), gdstk.rectangle((-1, -1), (41, 11), layer=31),
             gdstk.rectangle((0, 20), (5, 25), layer=31))
    library.write_gds(str(tmp_path / "well.gds"))
    area, perimeter = wellcap.well(tmp_path / "well.gds", (20, 5))
    assert (area, perimeter) == pytest.approx((42 * 12, 2 * (42 + 12)))
    assert wellcap.sides(area, perimeter) == pytest.approx((42, 12))
    with pytest.raises(nodecaps.CapsError):
        wellcap.well(tmp_path / "well.gds", (20, 15))
