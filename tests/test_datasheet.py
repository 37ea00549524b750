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
