import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import fingers  # noqa: E402

NETLIST = """* ota, extracted by Magic
.subckt pair inp inn foldp foldn tail vdd
X0 tail inp foldp tail sg13_hv_pmos ad=1.9p pd=10.38u as=2.5p ps=12u w=10u l=0.5u pre_layout=0
X1 foldp inp tail tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X2 tail inn foldn tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X3 tail inp foldp tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X4 foldp foldn cap_cmim l=18.2u w=18.2u
Cw0 foldp vdd 1.5e-15
.ends pair
"""


def devices(lines):
    found = []
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[5] in fingers.MODELS:
            found.append({"nets": fields[1:5], "parameters": dict(field.split("=") for field in fields[6:])})
    return found


def test_parallel_fingers_merge_with_their_sides():
    merged, count, groups = fingers.merge(NETLIST.splitlines())
    assert (count, groups) == (4, 3)
    first = devices(merged)[0]
    assert first["nets"] == ["tail", "inp", "foldp", "tail"]
    values = {key: fingers.value(text) for key, text in first["parameters"].items() if key != "pre_layout"}
    # X1 is drawn with its drain on tail, so its drain area joins the source side of X0
    assert values == pytest.approx({"w": 20e-6, "ng": 2, "ad": 1.9e-12 + 1.9e-12, "as": 2.5e-12 + 1.9e-12,
                                    "pd": 10.38e-6 + 10.38e-6, "ps": 12e-6 + 10.38e-6, "l": 0.5e-6})


def test_other_length_and_gate_stay_apart():
    merged, _, _ = fingers.merge(NETLIST.splitlines())
    found = devices(merged)
    assert [device["nets"][1] for device in found] == ["inp", "inn", "inp"]
    assert [device["parameters"]["l"] for device in found] == ["0.5u", "0.5u", "1u"]


def test_wiring_and_other_devices_pass_through():
    merged, _, _ = fingers.merge(NETLIST.splitlines())
    assert "Cw0 foldp vdd 1.5e-15" in merged
    assert "X4 foldp foldn cap_cmim l=18.2u w=18.2u" in merged
    assert merged[-1] == ".ends pair"


@pytest.mark.parametrize("line", [
    "X0 tail inp foldp tail sg13_hv_pmos ad=1.9p w=10u l=0.5u junk",
    "X0 tail inp foldp tail sg13_hv_pmos ad=1.9q w=10u l=0.5u",
    "X0 tail inp foldp tail sg13_hv_pmos w=10u l=0.5u ng=2",
    "X0 tail inp foldp tail sg13_hv_pmos ad=1.9p l=0.5u",
])
def test_garbled_device_fails(line):
    with pytest.raises(fingers.NetlistError):
        fingers.merge([".subckt pair a", line, ".ends"])


def test_file_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty a\nCw0 a 0 1f\n.ends\n")
    with pytest.raises(fingers.NetlistError, match="no transistor"):
        fingers.main(["fingers.py", str(source), str(tmp_path / "out.spice")])


def test_writes_the_merged_file(tmp_path):
    source = tmp_path / "pair.spice"
    source.write_text(NETLIST)
    fingers.main(["fingers.py", str(source), str(tmp_path / "merged" / "pair.spice")])
    text = (tmp_path / "merged" / "pair.spice").read_text()
    assert text.startswith("* pair.spice with parallel fingers merged by tools/fingers.py: 4 fingers, 3 devices")
    assert "ng=2" in text
