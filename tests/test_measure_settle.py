import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import common, settle, table  # noqa: E402
from measure.common import MeasureError  # noqa: E402

PERIOD = 1e-6
EDGE = 1e-9
STOP = 3e-6
VCM = 1.65


def clock(rise, fall):
    corners = [0.0]
    levels = [0.0]
    for k in range(3):
        start = k * PERIOD
        corners += [start + rise, start + rise + EDGE, start + fall, start + fall + EDGE]
        levels += [0.0, 3.3, 3.3, 0.0]
    return np.array(corners + [STOP]), np.array(levels + [0.0])


def step(time, begin, tau, initial, final):
    # A slower step one clock earlier catches a phase taken before SETTLE_START.
    early = begin - PERIOD
    before = np.where(time < early, 0.0, initial * (1 - np.exp(-(time - early) / (3 * tau))))
    after = final + (initial - final) * np.exp(-(time - begin) / tau)
    return np.where(time < begin, before, after)


def record(tau_v1, tau_out, step_v1=1.0, step_out=-0.8):
    p1_corners, p1_levels = clock(10e-9, 490e-9)
    p2_corners, p2_levels = clock(510e-9, 990e-9)
    time = np.union1d(np.arange(0, STOP, 0.2e-9), np.concatenate((p1_corners, p2_corners)))
    start_v1 = 2 * PERIOD + 10e-9 + EDGE / 2
    start_out = 2 * PERIOD + 510e-9 + EDGE / 2
    v1 = step(time, start_v1, tau_v1, 0.2, 0.2 + step_v1)
    out = step(time, start_out, tau_out, -0.1, -0.1 + step_out)
    return {
        "time": time,
        "p1": np.interp(time, p1_corners, p1_levels),
        "p2": np.interp(time, p2_corners, p2_levels),
        "v1p": VCM + v1 / 2,
        "v1n": VCM - v1 / 2,
        "outp": VCM + out / 2,
        "outn": VCM - out / 2,
    }


def expected(tau):
    return tau * math.log(1 / 0.0005) * 1e9


def test_first_order_step():
    result = settle.measure(record(20e-9, 10e-9), 2e-6, 0.0005)
    assert result["t_settle_v1_ns"] == pytest.approx(expected(20e-9), rel=0.01)
    assert result["t_settle_out_ns"] == pytest.approx(expected(10e-9), rel=0.01)


@pytest.mark.parametrize("tau_v1, tau_out", [(20e-9, 12e-9), (12e-9, 20e-9)])
def test_slower_integrator_wins(tau_v1, tau_out):
    result = settle.measure(record(tau_v1, tau_out), 2e-6, 0.0005)
    assert result["t_settle_ns"] == pytest.approx(expected(20e-9), rel=0.01)


def test_band_scales_time():
    result = settle.measure(record(20e-9, 10e-9), 2e-6, 0.005)
    assert result["t_settle_v1_ns"] == pytest.approx(20 * math.log(200), rel=0.01)


def test_no_step_fails():
    with pytest.raises(MeasureError, match="out in p2.*below 50 mV"):
        settle.measure(record(20e-9, 10e-9, step_out=0.03), 2e-6, 0.0005)


def test_slewing_at_phase_end_fails():
    data = record(20e-9, 10e-9)
    time = data["time"]
    ramp = np.clip((time - 2.0105e-6) / 480e-9, 0, None)
    data["v1p"] = VCM + ramp / 2
    data["v1n"] = VCM - ramp / 2
    with pytest.raises(MeasureError, match="still outside the band"):
        settle.measure(data, 2e-6, 0.0005)


def test_cli_reads_settle_file(tmp_path, monkeypatch, capsys):
    table.write(tmp_path / "settle.dat", record(12e-9, 20e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert common.main("measure.settle", settle.run, []) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["t_settle_ns"]) == pytest.approx(expected(20e-9), rel=0.01)
    assert set(printed) == {"t_settle_v1_ns", "t_settle_out_ns", "t_settle_ns"}


def test_cli_fails_on_missing_column(tmp_path, monkeypatch, capsys):
    data = record(12e-9, 20e-9)
    del data["p2"]
    table.write(tmp_path / "settle.dat", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert common.main("measure.settle", settle.run, []) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing column p2" in captured.err


@pytest.mark.parametrize("lead, caught", [(1e-9, False), (4e-9, True)])
def test_kick_at_phase_end(lead, caught):
    data = record(10e-9, 10e-9)
    end_v1 = 2 * PERIOD + 490e-9 + EDGE / 2
    kick = (data["time"] > end_v1 - lead) & (data["time"] < end_v1 + EDGE)
    data["v1p"] = np.where(kick, data["v1p"] + 5e-3, data["v1p"])
    if caught:
        with pytest.raises(MeasureError):
            settle.measure(data, 2e-6, 0.0005)
    else:
        figures = settle.measure(data, 2e-6, 0.0005)
        assert figures["t_settle_v1_ns"] == pytest.approx(expected(10e-9), rel=0.01)
