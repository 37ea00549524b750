import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import response, table  # noqa: E402
from measure.common import MeasureError  # noqa: E402

PERIOD = 1e-6
FALL = 0.45e-6  # p1 falls 0.45 us into each clock
STOP = 360e-6
DC = 0.2
AMPLITUDE = {5e3: 0.3, 10e3: 0.2, 20e3: 0.1}
VCM = 1.65


def clock():
    corners = [0.0]
    levels = [0.0]
    for k in range(int(round(STOP / PERIOD))):
        start = k * PERIOD
        corners += [start + 0.05e-6, start + 0.052e-6, start + FALL, start + FALL + 2e-9]
        levels += [0.0, 3.3, 3.3, 0.0]
    return np.array(corners + [STOP]), np.array(levels + [0.0])


def butterworth(frequency):
    s = 1j * frequency / 10e3
    return 1 / (s * s + math.sqrt(2) * s + 1)


def record(gains=None, delay=0.0, offset=0.0, amplitude=None):
    # Grid holds every clock corner
    gains = gains or {}
    amplitude = amplitude or AMPLITUDE
    corners, levels = clock()
    time = np.union1d(np.arange(0, STOP, 50e-9), corners)
    drive = np.full_like(time, DC)
    output = np.full_like(time, gains.get(0.0, 1.0) * DC + offset)
    for frequency, size in amplitude.items():
        gain = gains.get(frequency, butterworth(frequency))
        phase = 2 * math.pi * frequency
        drive += size * np.sin(phase * time)
        output += abs(gain) * size * np.sin(phase * (time - delay) + np.angle(gain))
    # Output holds its value only while p1 is high, as the filter's does
    p1 = np.interp(time, corners, levels)
    output = np.where(p1 > 1.65, output, -0.3 * output)
    return {
        "time": time,
        "p1": p1,
        "outp": VCM + output / 2,
        "outn": VCM - output / 2,
        "inp": VCM + drive / 2,
        "inn": VCM - drive / 2,
    }


def figures(data, start=150e-6, length=200e-6):
    return response.measure(data, start, length)


def test_exact_target_gives_zero_deviation():
    result = figures(record())
    assert result["dev_db"] < 1e-3
    assert result["gain_10k_db"] == pytest.approx(-3.0103, abs=1e-3)
    assert result["gain_20k_db"] == pytest.approx(-12.304, abs=1e-3)
    assert result["gain_dc_sign"] == 1


def test_known_error_at_10k():
    gains = {10e3: butterworth(10e3) * 10 ** (0.1 / 20)}
    result = figures(record(gains))
    assert result["dev_db"] == pytest.approx(0.1, abs=0.005)
    assert result["dev_10k_db"] == pytest.approx(0.1, abs=0.005)
    assert abs(result["dev_5k_db"]) < 1e-3


def test_factor_of_two_at_one_tone():
    gains = {20e3: butterworth(20e3) / 2}
    result = figures(record(gains))
    assert result["dev_20k_db"] == pytest.approx(-6.02, abs=0.01)
    assert result["dev_db"] == pytest.approx(6.02, abs=0.01)


def test_known_dc_offset():
    result = figures(record(offset=0.002))
    assert result["gain_dc_db"] == pytest.approx(20 * math.log10(1.01), abs=1e-4)
    assert abs(result["gain_5k_db"] - 20 * math.log10(abs(butterworth(5e3)))) < 1e-3


def test_swapped_output_keeps_magnitude_and_flips_sign():
    data = record()
    swapped = dict(data, outp=data["outn"], outn=data["outp"])
    straight = figures(data)
    crossed = figures(swapped)
    assert crossed["dev_db"] == pytest.approx(straight["dev_db"], abs=1e-6)
    assert crossed["gain_dc_sign"] == -1
    assert straight["gain_dc_sign"] == 1


def test_half_clock_delay_keeps_gain():
    gains = {0.0: 1.0, 5e3: 0.8 * np.exp(0.7j), 10e3: 0.5 * np.exp(-1.2j), 20e3: 0.25 * np.exp(2.5j)}
    result = figures(record(gains, delay=PERIOD / 2))
    assert result["gain_5k_db"] == pytest.approx(20 * math.log10(0.8), abs=1e-3)
    assert result["gain_10k_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert result["gain_20k_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-3)


def test_small_tone_above_limit_is_measured():
    result = figures(record(amplitude={5e3: 0.3, 10e3: 0.012, 20e3: 0.1}))
    assert result["dev_db"] < 1e-3


def test_sampling_on_rising_edge_is_wrong(monkeypatch):
    monkeypatch.setattr(response.sampling, "falling_edges", response.sampling.rising_edges)
    assert figures(record())["gain_dc_sign"] == -1


def test_undriven_tone_fails():
    with pytest.raises(MeasureError, match="input at 10k"):
        figures(record(amplitude={5e3: 0.3, 10e3: 0.005, 20e3: 0.1}))


def test_partial_cycle_window_fails():
    with pytest.raises(MeasureError, match="not a whole number"):
        figures(record(), length=150e-6)


def test_window_past_record_fails():
    with pytest.raises(MeasureError, match="does not cover"):
        figures(record(), start=200e-6)


def run_cli(folder, **environment):
    return subprocess.run(
        [sys.executable, "-m", "measure.response"],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(folder), **environment},
        capture_output=True,
        text=True,
    )


def test_cli_prints_figures(tmp_path):
    table.write(tmp_path / "response.dat", record({10e3: butterworth(10e3) * 10 ** (0.1 / 20)}))
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["dev_db"]) == pytest.approx(0.1, abs=0.005)
    assert printed["gain_dc_sign"] == "1"


def test_cli_fails_without_data(tmp_path):
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "response.dat" in result.stderr


def test_cli_rejects_bad_window(tmp_path):
    table.write(tmp_path / "response.dat", record())
    result = run_cli(tmp_path, RESPONSE_LENGTH="abc")
    assert result.returncode != 0
    assert result.stdout == ""
