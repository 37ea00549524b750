import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402


def write_values(folder, lines):
    path = folder / "vasbq" / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


# TARGET

def test_target_is_butterworth():
    assert datasheet.target_db(10e3) == pytest.approx(-3.0103, abs=1e-3)
    assert datasheet.target_db(20e3) == pytest.approx(-10 * math.log10(1 + 2 ** 4), abs=1e-6)
    assert datasheet.target_db(1) == pytest.approx(0, abs=1e-6)


# VALUES

def test_values_read(tmp_path):
    write_values(tmp_path, ["dc_gain,tt,78.2,dB,schematic", "dc_gain,ss_hot,75.7,dB,schematic"])
    rows = datasheet.values(tmp_path)
    assert rows["dc_gain"] == [("tt", 78.2), ("ss_hot", 75.7)]


def test_values_garbled(tmp_path):
    write_values(tmp_path, ["dc_gain,tt,seventy,dB,schematic"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path)


def test_values_missing(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path)


# ROW TABLE

@pytest.mark.parametrize("order", [1, -1])
def test_row_table_extremes_in_both_orders(order):
    found = [("tt", 78.2), ("ss_hot", 75.7), ("ff_cold", 79.8)][::order]
    spec = {"name": "dc_gain", "min": 70, "unit": "dB", "about": "OTA differential DC gain"}
    line = datasheet.row_table({"dc_gain": found}, [spec]).splitlines()[-1]
    cells = [cell.strip() for cell in line.split("|")[1:-1]]
    assert cells[1:5] == ["at least 70", "75.7", "78.2", "79.8"]


def test_row_table_unmeasured():
    spec = {"name": "thd", "max": -70, "unit": "dB", "about": "THD", "stretch": True}
    line = datasheet.row_table({}, [spec]).splitlines()[-1]
    assert "not measured" in line and "(stretch)" in line


def test_row_table_names_the_startup_conditions():
    spec = {"name": "startup", "max": 50, "unit": "us", "about": "from the supply ramp until the common modes settle"}
    line = datasheet.row_table({"startup": [("tt", 12.51), ("ss_cold", 1.513)]}, [spec]).splitlines()[-1]
    assert line.startswith("| From the supply ramp until the common modes settle (100 ns supply ramp, clock running from the start) |")


# TRIM LOGS

def test_trim_sample_lacking_a_figure(tmp_path):
    for corner in datasheet.ROOM_CORNERS:
        log = tmp_path / "vasbq" / "spec" / "trim" / f"{corner}_temp_27_sample_1" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("code = 4\noffset_untrimmed_mv = -0.79\ndrift_mv = 0.37\nstep_carry16_mv = 0.2\n")
    with pytest.raises(datasheet.DatasheetError, match="step_carry32_mv"):
        datasheet.trim_samples(tmp_path)


def test_trim_sigma():
    group = [{"offset_untrimmed_mv": value, "code": 0, "drift_mv": 0.1, "step_carry16_mv": 0.2, "step_carry32_mv": 0.2}
             for value in (-1.0, 1.0)]
    samples = {corner: group for corner in datasheet.ROOM_CORNERS}
    line = datasheet.trim_table(samples).splitlines()[2]
    assert "| 1.414 mV | 1.000 mV |" in line


@pytest.mark.parametrize("order", [1, -1])
def test_trim_table_unequal_in_both_orders(order):
    group = [{"offset_untrimmed_mv": -2.5, "code": -12, "drift_mv": 0.4, "step_carry16_mv": 0.15, "step_carry32_mv": 0.24},
             {"offset_untrimmed_mv": 1.5, "code": 7, "drift_mv": 1.9, "step_carry16_mv": 0.22, "step_carry32_mv": 0.14},
             {"offset_untrimmed_mv": 0.5, "code": 3, "drift_mv": 0.2, "step_carry16_mv": 0.19, "step_carry32_mv": 0.20}][::order]
    samples = {corner: group for corner in datasheet.ROOM_CORNERS}
    cells = [cell.strip() for cell in datasheet.trim_table(samples).splitlines()[2].split("|")[1:-1]]
    assert cells[2:] == ["2.500 mV", "-12 to +7", "0.150 to 0.220 mV", "0.140 to 0.240 mV", "1.900 mV"]


def test_row_table_typical_is_the_median_at_tt():
    found = [("tt temp=27 sample 1", 0.05), ("tt temp=27 sample 2", 0.01), ("tt temp=27 sample 3", 0.09),
             ("ff_hot temp=27 sample 1", 0.2)]
    spec = {"name": "offset_trimmed", "max": 0.3, "unit": "mV", "about": "offset", "samples": 30}
    cells = [cell.strip() for cell in datasheet.row_table({"offset_trimmed": found}, [spec]).splitlines()[-1].split("|")[1:-1]]
    assert cells[2:5] == ["0.01", "0.05", "0.2"]


def test_trim_codes_need_every_code(tmp_path):
    log = tmp_path / "vasbq" / "spec" / "trimdac" / "tt_temp_27" / "run.log"
    log.parent.mkdir(parents=True)
    lines = [f"code {code} offset_mv {0.2 * code:.4f} cmc 2.4 cm_err_v 1e-9 ops 2" for code in range(-63, 64)]
    log.write_text("\n".join(lines) + "\n")
    points = datasheet.trim_codes(tmp_path, "tt")
    assert points[0] == (-63, pytest.approx(-12.6)) and points[-1] == (63, pytest.approx(12.6))
    log.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="126 codes"):
        datasheet.trim_codes(tmp_path, "tt")


def test_device_area_of_a_known_netlist():
    library = {
        "top": {"defaults": {}, "lines": [["x1", "a", "b", "leaf", "size=10u"], ["x2", "a", "b", "ota"],
                                          ["xw", "a", "0", "cparasitic", "c=5f"]]},
        "leaf": {"defaults": {"size": "1u"}, "lines": [["xc", "a", "b", "cap_cmim", "w={size}", "l={size}"],
                                                       ["xm", "d", "g", "s", "b", "sg13_hv_nmos", "w=2u", "l=1u"],
                                                       ["xr", "a", "b", "0", "rppd", "w=0.5u", "l=10u"]]},
    }
    counts = datasheet.defaultdict(int)
    area = datasheet.defaultdict(float)
    datasheet.device_area("top", library, {}, counts, area)
    assert area["capacitors"] == pytest.approx((10 + datasheet.MIM_SPACE) ** 2)
    assert area["transistors"] == pytest.approx(datasheet.MOS_FACTOR * 2 * (1 + datasheet.MOS_CONTACT))
    assert area["resistors"] == pytest.approx(datasheet.RES_FACTOR * 0.5 * 10)
    assert counts == {"ota": 1}


def test_device_area_unknown_device():
    library = {"top": {"defaults": {}, "lines": [["x1", "a", "b", "nodevice"]]}}
    with pytest.raises(datasheet.DatasheetError, match="nodevice"):
        datasheet.device_area("top", library, {}, datasheet.defaultdict(int), datasheet.defaultdict(float))


def test_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("gain_dc_db = -0.002\ngain_dc_db = -0.003\n")
    with pytest.raises(datasheet.DatasheetError, match="twice"):
        datasheet.figures(log)
