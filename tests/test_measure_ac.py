import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import ac, common, table  # noqa: E402
from measure.common import MeasureError  # noqa: E402

FREQUENCY = np.logspace(0, 9, 9 * 20 + 1)


def loop(gain_db, poles, frequency=FREQUENCY):
    value = np.full(frequency.shape, 10 ** (gain_db / 20), dtype=complex)
    for pole in poles:
        value /= 1 + 1j * frequency / pole
    return value


def analytic(gain_db, poles):
    # Bisection on the exact magnitude, then the exact phase
    def level(f):
        return abs(loop(gain_db, poles, np.array([f]))[0])

    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if level(middle) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    lag = sum(math.degrees(math.atan(unity / pole)) for pole in poles)
    return unity, 180 - lag


def test_two_pole_loop():
    poles = (1e3, 20e6)
    unity, margin = analytic(80, poles)
    result = ac.loop_figures(FREQUENCY, loop(80, poles))
    assert result["gain_db"] == pytest.approx(80, abs=0.01)
    assert result["fu_hz"] == pytest.approx(unity, rel=0.005)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert 20 < margin < 80


def test_phase_past_minus_180_is_negative_margin():
    poles = (1e3, 1e6, 2e6)
    unity, margin = analytic(80, poles)
    assert margin < -20
    result = ac.loop_figures(FREQUENCY, loop(80, poles))
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_fold_pole_and_ratio():
    data = {"frequency": FREQUENCY, "loop": loop(80, (1e3, 20e6)), "fold": 0.5 / (1 + 1j * FREQUENCY / 60e6)}
    result = ac.ota_figures(data)
    unity, _ = analytic(80, (1e3, 20e6))
    assert result["fold_hz"] == pytest.approx(60e6, rel=0.005)
    assert result["fold_ratio"] == pytest.approx(60e6 / unity, rel=0.01)


def test_missing_crossing_fails():
    short = FREQUENCY[FREQUENCY < 1e5]
    with pytest.raises(MeasureError, match="never falls below"):
        ac.loop_figures(short, loop(80, (1e3, 20e6), short))


def test_gain_below_unity_fails():
    with pytest.raises(MeasureError, match="starts below"):
        ac.loop_figures(FREQUENCY, loop(-3, (1e3,)))


def test_inverted_loop_sign_fails():
    with pytest.raises(MeasureError, match="not near 0"):
        ac.loop_figures(FREQUENCY, -loop(80, (1e3, 20e6)))


def test_missing_fold_pole_fails():
    data = {"frequency": FREQUENCY, "loop": loop(80, (1e3, 20e6)), "fold": np.ones(FREQUENCY.shape, dtype=complex)}
    with pytest.raises(MeasureError, match="fold transfer never falls"):
        ac.ota_figures(data)


@pytest.mark.parametrize("values, name", [({"a": 3.0, "b": 1.0}, "b"), ({"a": 1.0, "b": 3.0}, "a")])
def test_worst_is_minimum(values, name):
    assert ac.worst(values) == (name, 1.0)


def write_ota(folder, name, poles, fold_pole):
    columns = {"frequency": FREQUENCY, "loop": loop(80 if name == "a" else 74, poles)}
    columns["fold"] = 1 / (1 + 1j * FREQUENCY / fold_pole)
    table.write(folder / f"ota_ac_{name}.dat", columns)


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("swap", [False, True])
def test_cli_prints_worst_of_configurations(tmp_path, monkeypatch, capsys, swap):
    # Configuration a has the better margin, b the better fold ratio, in either file order
    first, second = ("b", "a") if swap else ("a", "b")
    write_ota(tmp_path, first, (1e3, 40e6), 30e6)
    write_ota(tmp_path, second, (1e3, 8e6), 60e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert common.main("measure.ac", ac.run, []) == 0
    figures = printed(capsys)

    assert figures["pm_deg"] == pytest.approx(min(figures["pm_deg_a"], figures["pm_deg_b"]))
    assert figures["fold_ratio"] == pytest.approx(min(figures["fold_ratio_a"], figures["fold_ratio_b"]))
    assert figures["gain_db"] == pytest.approx(74, abs=0.01)
    assert abs(figures["pm_deg_a"] - figures["pm_deg_b"]) > 10
    assert abs(figures["fold_ratio_a"] - figures["fold_ratio_b"]) > 1


def test_cli_cmfb(tmp_path, monkeypatch, capsys):
    table.write(tmp_path / "cmfb_loop_slow.dat", {"frequency": FREQUENCY, "loop": loop(40, (1e4, 1e6))})
    table.write(tmp_path / "cmfb_loop_fast.dat", {"frequency": FREQUENCY, "loop": loop(40, (1e4, 50e6))})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert common.main("measure.ac", ac.run, ["--cmfb"]) == 0
    figures = printed(capsys)
    _, margin = analytic(40, (1e4, 1e6))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["pm_deg_fast"] > figures["pm_deg"] + 10


def test_cli_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert common.main("measure.ac", ac.run, []) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ota_ac" in captured.err


def test_cli_fails_on_real_loop_column(tmp_path, monkeypatch, capsys):
    table.write(tmp_path / "ota_ac.dat", {"frequency": FREQUENCY, "loop": np.abs(loop(80, (1e3, 20e6)))})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert common.main("measure.ac", ac.run, []) == 1
    assert "must be complex" in capsys.readouterr().err
