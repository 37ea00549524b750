import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "layout"))

import cases  # noqa: E402
import rules  # noqa: E402

LINE = re.compile(r"^(\S+): (\S+): (?:space ([\d.]+) um over a run of ([\d.]+) um|([\d.]+) um2 of N\+ Activ)")


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    return cases.write(tmp_path_factory.mktemp("layout"))


def run(paths, capsys):
    status = rules.main([str(path) for path in paths])
    found = []
    for line in capsys.readouterr().out.splitlines():
        match = LINE.match(line)
        if match:
            cell, rule, space, length, area = match.groups()
            found.append((rule, float(space) if space else None, float(length) if length else float(area)))
    return status, found


# KNOWN ANSWERS
@pytest.mark.parametrize("name, expected", [
    ("lu_far", [("LU.b", None, 4.0)]),
    ("lu_far_left", [("LU.b", None, 4.0)]),
    ("lu_no_tie", [("LU.b", None, 1.0)]),
    ("lu_under_block", [("LU.b", None, 1.0)]),
    ("lu_bare_tie", [("LU.b", None, 5.0)]),
    ("lu_tie_no_metal", [("LU.b", None, 5.0)]),
    ("m1e_close", [("M1.e", 0.2, 3.0)]),
    ("m1e_left", [("M1.e", 0.2, 3.0)]),
    ("m1e_pieces", [("M1.e", 0.2, 3.6)]),
    ("m1e_pieces_neighbour", [("M1.e", 0.2, 3.0)]),
    ("m1e_turned", [("M1.e", 0.21, 2.0)]),
    ("m1e_frame", [("M1.e", 0.2, 2.0)]),
    ("m1f_close", [("M1.f", 0.5, 13.0)]),
    ("m2e_close", [("M2.e", 0.23, 3.0)]),
    ("m5e_close", [("M5.e", 0.23, 3.0)]),
    ("m3f_close", [("M3.f", 0.5, 13.0)]),
    ("tm2_close", [("TM2.bR", 4.5, 55.0)]),
])
def test_violation(layouts, capsys, name, expected):
    status, found = run([layouts[name]], capsys)
    assert status == 1
    assert [rule for rule, *_ in found] == [rule for rule, *_ in expected]
    for (_, space, size), (_, want_space, want_size) in zip(found, expected):
        assert size == pytest.approx(want_size, abs=1e-3)
        assert space == (None if want_space is None else pytest.approx(want_space, abs=1e-3))


@pytest.mark.parametrize("name", [
    "lu_near", "lu_near_left", "lu_in_nwell", "lu_p_plus", "lu_under_block_near",
    "m1e_clear", "m1e_left_clear", "m1e_turned_clear", "m1e_frame_clear", "m1e_short_run", "m1e_narrow",
    "m1e_pad_on_line", "m1e_empty_frame", "m1e_pieces_clear", "m1e_pieces_neighbour_clear", "m1e_pieces_short",
    "m1f_clear", "m2e_clear", "m2e_narrow", "m5e_clear", "m3f_clear", "m3f_short_run",
    "tm2_clear", "tm2_short_run",
])
def test_clean(layouts, capsys, name):
    status, found = run([layouts[name]], capsys)
    assert (status, found) == (0, [])


# FIGURES
@pytest.mark.parametrize("name, rule, expected", [
    ("lu_near", "LU.b", "farthest N+ Activ from a substrate tie: 14.00 um"),
    ("lu_far", "LU.b", "farthest N+ Activ from a substrate tie: 24.00 um"),
    ("lu_under_block", "LU.b", "farthest N+ Activ from a substrate tie: 30.00 um"),
    ("lu_bare_tie", "LU.b", "farthest N+ Activ from a substrate tie: no contacted tie"),
    ("m1e_pieces", "M1.e", "0.200 um over 3.600 um"),
    ("lu_in_nwell", "LU.b", "no N+ Activ in the substrate"),
    ("m1e_clear", "M1.e", "0.220 um over 3.000 um"),
    ("m1e_close", "M1.e", "0.200 um over 3.000 um"),
    ("m1e_narrow", "M1.e", "none within 1.1 um"),
    ("m3f_clear", "M3.f", "0.600 um over 13.000 um"),
    ("tm2_clear", "TM2.bR", "5.000 um over 55.000 um"),
])
def test_figures(layouts, capsys, name, rule, expected):
    rules.main([str(layouts[name])])
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith(f"{name}: {rule} ")]
    assert len(printed) == 1
    assert expected in printed[0]


def test_one_bad_file_among_good_ones(layouts, capsys):
    status, found = run([layouts["m1e_clear"], layouts["m1e_close"], layouts["lu_near"]], capsys)
    assert status == 1
    assert [rule for rule, *_ in found] == ["M1.e"]


def test_tie_distance_edge():
    library = gdstk.Library()
    cell = library.new_cell("edge")
    cell.add(*cases.tie(), cases.rect(cases.ACTIV, 19.9, 0, 20.9, 1))
    assert rules.tie_distance(cell) == []
    cell.add(cases.rect(cases.ACTIV, 20.9, 0, 21.5, 1))
    assert [round(area, 3) for _, area, *_ in rules.tie_distance(cell)] == [0.5]


# INPUTS THAT CANNOT BE JUDGED
def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    assert rules.main([str(path)]) == 2
    assert "error:" in capsys.readouterr().out


def test_missing_file(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_two_top_cells(tmp_path, capsys):
    library = gdstk.Library()
    library.new_cell("one").add(cases.rect(cases.METAL1, 0, 0, 1, 1))
    library.new_cell("two").add(cases.rect(cases.METAL1, 0, 0, 1, 1))
    library.write_gds(str(tmp_path / "two.gds"))
    assert rules.main([str(tmp_path / "two.gds")]) == 2
    assert rules.main([str(tmp_path / "two.gds"), "--top", "two"]) == 0


def test_slanted_metal(tmp_path, capsys):
    library = gdstk.Library()
    library.new_cell("slant").add(gdstk.Polygon([(0, 0), (1, 0), (2, 1), (0, 1)], layer=8))
    library.write_gds(str(tmp_path / "slant.gds"))
    assert rules.main([str(tmp_path / "slant.gds")]) == 2
    assert "not Manhattan" in capsys.readouterr().out
