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
HOLD = 5.5e-6  # long half period, as in the bench
VCM = 1.65
START = 2.3e-6
# clock 2 ends with a long p2 (out), then a long p1 (v1), then one normal p2
LONG_LOW = (2.5e-6, 2.5e-6 + HOLD)
LONG_HIGH = (LONG_LOW[1], LONG_LOW[1] + HOLD)
STOP = LONG_HIGH[1] + 0.5e-6
BEGIN_OUT = LONG_LOW[0] + 10e-9 + EDGE / 2
BEGIN_V1 = LONG_HIGH[0] + 10e-9 + EDGE / 2
NORMAL = 480e-9  # length of a normal phase


def clock_edges(long=True):
    # (rise, fall) of each clock half, normal ones 0.5 us, then the long pair
    halves = [(k * 0.5e-6, (k + 1) * 0.5e-6) for k in range(5)]
    if long:
        halves += [LONG_LOW, LONG_HIGH, (LONG_HIGH[1], STOP)]
    else:
        halves += [(k * 0.5e-6, (k + 1) * 0.5e-6) for k in range(5, int(round(STOP / 0.5e-6)))]
    return halves


def phase_wave(halves, which):
    # p1 in the even halves, p2 in the odd ones, each high from 10 ns after its half starts to 10 ns before it ends
    corners = [0.0]
    levels = [0.0]
    for index, (start, stop) in enumerate(halves):
        if index % 2 == which:
            corners += [start + 10e-9, start + 10e-9 + EDGE, stop - 10e-9, stop - 10e-9 + EDGE]
            levels += [0.0, 3.3, 3.3, 0.0]
    return np.array(corners + [STOP]), np.array(levels + [0.0])


def trace(time, initial, steps):
    # steps of (begin, tau, target, tail share, tail tau), each settling from where the last one ended
    signal = np.full_like(time, initial)
    level = initial
    for begin, tau, target, share, slow in steps:
        elapsed = np.clip(time - begin, 0, None)
        settling = (1 - share) * np.exp(-elapsed / tau) + share * np.exp(-elapsed / slow)
        signal = np.where(time >= begin, target + (level - target) * settling, signal)
        level = target
    return signal


def record(tau_v1, tau_out, step_v1=1.0, step_out=-0.8, tail=(0.0, 5e-6), long=True):
    halves = clock_edges(long)
    p1_corners, p1_levels = phase_wave(halves, 0)
    p2_corners, p2_levels = phase_wave(halves, 1)
    time = np.union1d(np.arange(0, STOP, 0.5e-9), np.concatenate((p1_corners, p2_corners)))
    # A slower step one phase earlier catches a phase taken before SETTLE_START
    v1 = trace(time, 0.0, [(2.0e-6 + 10e-9, 3 * tau_v1, 0.2, 0.0, 1.0), (BEGIN_V1, tau_v1, 0.2 + step_v1, *tail)])
    out = trace(time, 0.0, [(1.5e-6 + 10e-9, 3 * tau_out, -0.1, 0.0, 1.0), (BEGIN_OUT, tau_out, -0.1 + step_out, *tail)])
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
    result = settle.measure(record(20e-9, 10e-9), START, 0.0005)
    assert result["t_settle_v1_ns"] == pytest.approx(expected(20e-9), rel=0.01)
    assert result["t_settle_out_ns"] == pytest.approx(expected(10e-9), rel=0.01)
    assert result["err_end_pct"] < 1e-6


@pytest.mark.parametrize("tau_v1, tau_out", [(20e-9, 12e-9), (12e-9, 20e-9)])
def test_slower_integrator_wins(tau_v1, tau_out):
    result = settle.measure(record(tau_v1, tau_out), START, 0.0005)
    assert result["t_settle_ns"] == pytest.approx(expected(20e-9), rel=0.01)


def test_band_scales_time():
    result = settle.measure(record(20e-9, 10e-9), START, 0.005)
    assert result["t_settle_v1_ns"] == pytest.approx(20 * math.log(200), rel=0.01)


@pytest.mark.parametrize("tau_v1, tau_out", [(100e-9, 10e-9), (10e-9, 50e-9)])
def test_error_at_normal_phase_end(tau_v1, tau_out):
    # Known answer: exp(-(normal length - guard) / tau) of the step is left where a normal phase ends
    result = settle.measure(record(tau_v1, tau_out), START, 0.0005)
    left = NORMAL - EDGE / 2 - settle.GUARD
    assert result["err_end_v1_pct"] == pytest.approx(100 * math.exp(-left / tau_v1), rel=0.02, abs=1e-8)
    assert result["err_end_out_pct"] == pytest.approx(100 * math.exp(-left / tau_out), rel=0.02, abs=1e-8)
    assert result["err_end_pct"] == pytest.approx(100 * math.exp(-left / max(tau_v1, tau_out)), rel=0.02)
    assert result["t_settle_ns"] == pytest.approx(expected(max(tau_v1, tau_out)), rel=0.01)


def test_slow_tail_fails_the_row():
    # 0.5% of the step with a 5 us time constant, behind a fast main step
    data = record(10e-9, 10e-9, tail=(0.005, 5e-6))
    result = settle.measure(data, START, 0.0005)
    assert result["t_settle_v1_ns"] > 3000
    assert result["t_settle_out_ns"] > 3000
    assert result["t_settle_ns"] > 200
    assert result["err_end_v1_pct"] == pytest.approx(0.5 * (math.exp(-0.48 / 5) - math.exp(-5.48 / 5)), rel=0.05)

    # Judged against its value where a normal phase ends, the same tail would pass
    time = data["time"]
    signal = data["v1p"] - data["v1n"]
    normal_end = BEGIN_V1 + NORMAL - EDGE / 2 - settle.GUARD
    settled, _ = settle.settling(time, signal, BEGIN_V1, normal_end, normal_end, 0.0005)
    assert settled * 1e9 < 200


def test_phase_without_long_hold_fails():
    with pytest.raises(MeasureError, match="that the final value needs"):
        settle.measure(record(20e-9, 10e-9, long=False), START, 0.0005)


def test_no_step_fails():
    with pytest.raises(MeasureError, match="out in p2.*below 50 mV"):
        settle.measure(record(20e-9, 10e-9, step_out=0.03), START, 0.0005)


def test_slewing_at_phase_end_fails():
    data = record(20e-9, 10e-9)
    time = data["time"]
    ramp = np.clip((time - (LONG_HIGH[1] - 490e-9)) / 480e-9, 0, None)
    data["v1p"] = VCM + ramp / 2
    data["v1n"] = VCM - ramp / 2
    with pytest.raises(MeasureError, match="still outside the band"):
        settle.measure(data, START, 0.0005)


def test_cli_reads_settle_file(tmp_path, monkeypatch, capsys):
    table.write(tmp_path / "settle.dat", record(12e-9, 20e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SETTLE_START", str(START))
    assert common.main("measure.settle", settle.run, []) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["t_settle_ns"]) == pytest.approx(expected(20e-9), rel=0.01)
    assert set(printed) == {"t_settle_v1_ns", "t_settle_out_ns", "t_settle_ns", "err_end_v1_pct", "err_end_out_pct",
                            "err_end_pct"}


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
    end_v1 = LONG_HIGH[1] - 10e-9 + EDGE / 2
    kick = (data["time"] > end_v1 - lead) & (data["time"] < end_v1 + EDGE)
    data["v1p"] = np.where(kick, data["v1p"] + 5e-3, data["v1p"])
    if caught:
        with pytest.raises(MeasureError):
            settle.measure(data, START, 0.0005)
    else:
        figures = settle.measure(data, START, 0.0005)
        assert figures["t_settle_v1_ns"] == pytest.approx(expected(10e-9), rel=0.01)
