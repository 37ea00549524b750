import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import common, startup, table  # noqa: E402
from measure.common import MeasureError  # noqa: E402

PERIOD = 1e-6
VCM = 1.65


def record(v1_breaks, out_breaks, stop=60e-6, vcm=VCM):
    # Supply and clock level ramp up over the first 5 us
    corners = [0.0]
    levels = [0.0]
    for k in range(int(round(stop / PERIOD))):
        start = k * PERIOD
        corners += [start + 0.05e-6, start + 0.052e-6, start + 0.45e-6, start + 0.452e-6]
        levels += [0.0, 1.0, 1.0, 0.0]
    corners = np.array(corners + [stop])
    time = np.union1d(np.arange(0, stop, 50e-9), corners)
    supply = np.clip(time / 5e-6, 0, 1)
    reference = vcm * supply

    def common_mode(breaks):
        points, offsets = zip(*breaks)
        return reference + np.interp(time, points, offsets)

    # Switching glitches while p1e is low must not count
    clock = np.interp(time, corners, levels + [0.0])
    glitch = np.where(clock < 0.5, 0.2, 0.0)
    v1 = common_mode(v1_breaks) + glitch
    out = common_mode(out_breaks) - glitch
    return {
        "time": time,
        "p1e": 3.3 * supply * clock,
        "v1p": v1 + 0.3,
        "v1n": v1 - 0.3,
        "outp": out - 0.2,
        "outn": out + 0.2,
        "vcm": reference,
    }


def enters(at):
    return [(0.0, -0.4), (at - 0.1e-6, -0.2), (at, 0.01)]


def leaves(at, back):
    return enters(20e-6) + [(at, 0.01), (at + 0.1e-6, 0.12), (back, 0.12), (back + 0.1e-6, 0.0)]


def test_enters_band_at_20us():
    result = startup.measure(record(enters(20e-6), enters(12e-6)))
    assert abs(result["t_cm_us"] - 20) < 1
    assert abs(result["t_cm_out_us"] - 12) < 1


def test_leaving_again_counts():
    result = startup.measure(record(leaves(40e-6, 40.8e-6), enters(12e-6)))
    assert abs(result["t_cm_us"] - 40) < 1
    assert abs(result["t_cm_v1_us"] - 40) < 1


@pytest.mark.parametrize("first, second", [(20e-6, 30e-6), (30e-6, 20e-6)])
def test_later_ota_wins(first, second):
    result = startup.measure(record(enters(first), enters(second)))
    assert abs(result["t_cm_us"] - 30) < 1
    assert abs(result["t_cm_v1_us"] - first * 1e6) < 1
    assert abs(result["t_cm_out_us"] - second * 1e6) < 1


def test_sampling_on_rising_edge_is_wrong(monkeypatch):
    monkeypatch.setattr(startup.sampling, "falling_edges", startup.sampling.rising_edges)
    with pytest.raises(MeasureError, match="outside the band at the last sample"):
        startup.measure(record(enters(20e-6), enters(12e-6)))


def test_never_enters_fails():
    with pytest.raises(MeasureError, match="out common mode: outside the band at the last sample"):
        startup.measure(record(enters(20e-6), [(0.0, 0.3), (60e-6, 0.3)]))


def test_late_entry_fails():
    with pytest.raises(MeasureError, match="after the last exit"):
        startup.measure(record(enters(55e-6), enters(20e-6)))


def test_dead_reference_fails():
    with pytest.raises(MeasureError, match="vcm ends"):
        startup.measure(record(enters(20e-6), enters(20e-6), vcm=0.0))


def test_cli(tmp_path, monkeypatch, capsys):
    table.write(tmp_path / "startup.dat", record(enters(20e-6), enters(25e-6)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert common.main("measure.startup", startup.run, []) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(printed["t_cm_us"]) - 25) < 1


def test_cli_fails_on_garbled_file(tmp_path, monkeypatch, capsys):
    path = tmp_path / "startup.dat"
    table.write(path, record(enters(20e-6), enters(25e-6)))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert common.main("measure.startup", startup.run, []) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert ":41: not a number" in captured.err
