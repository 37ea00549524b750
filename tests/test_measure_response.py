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
SETTLING = 0.1  # V, start of the decaying pair in record()
BENCH_DC = 0.2  # V, differential, as in benches/response.sp
BENCH_TONE = 0.2
SLOW_MODE = 0.05  # V, start of the real mode that the fit lacks
SLOW_RATIO = 0.99  # per clock
DECAY = 2 * math.pi * 10e3 / math.sqrt(2)  # real and imaginary part of the Butterworth pole, 1/s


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


def record(gains=None, delay=0.0, offset=0.0, amplitude=None, settling=SETTLING):
    # Grid holds every clock corner
    gains = gains or {}
    amplitude = amplitude or AMPLITUDE
    corners, levels = clock()
    time = np.union1d(np.arange(0, STOP, 50e-9), corners)
    drive = np.full_like(time, DC)
    output = np.full_like(time, gains.get(0.0, 1.0) * DC + offset)
    output += settling * np.exp(-DECAY * time) * np.cos(DECAY * time)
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


def figures(data, start=30e-6, length=200e-6):
    return response.measure(data, start, length)


def test_exact_target_gives_zero_deviation():
    result = figures(record())
    assert result["dev_db"] < 1e-3
    assert result["gain_10k_db"] == pytest.approx(-3.0103, abs=1e-3)
    assert result["gain_20k_db"] == pytest.approx(-12.304, abs=1e-3)
    assert result["gain_dc_sign"] == 1
    assert result["pole_f_khz"] == pytest.approx(10.0, rel=1e-3)
    assert result["pole_q"] == pytest.approx(1 / math.sqrt(2), rel=1e-3)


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


# DISCRETE BIQUAD FROM REST
def bilinear():
    # 10 kHz, Q 0.707 low-pass through s = 2/T (z - 1)/(z + 1)
    natural = 2 * math.pi * 10e3
    quality = 1 / math.sqrt(2)
    scale = 2 / PERIOD
    denominator = np.array([scale**2 + scale * natural / quality + natural**2, 2 * (natural**2 - scale**2),
                            scale**2 - scale * natural / quality + natural**2])
    numerator = natural**2 * np.array([1.0, 2.0, 1.0])
    return numerator / denominator[0], denominator / denominator[0]


def biquad_gain(frequency):
    numerator, denominator = bilinear()
    z = np.exp(-2j * math.pi * frequency * PERIOD * np.arange(3))
    return (numerator @ z) / (denominator @ z)


def biquad_record(noise=0.0, slow=0.0, ratio=0.99, seed=1):
    # Filter starts from rest at t = 0 and holds each output for its whole clock, sampled at p1's fall
    corners, levels = clock()
    time = np.union1d(np.arange(0, STOP, 50e-9), corners)
    count = int(round(STOP / PERIOD))

    def source(instants):
        return BENCH_DC + sum(BENCH_TONE * np.sin(2 * math.pi * frequency * instants) for frequency in (5e3, 10e3, 20e3))

    numerator, denominator = bilinear()
    inputs = np.concatenate((np.zeros(2), source(np.arange(count) * PERIOD + FALL)))
    outputs = np.zeros(count + 2)
    for n in range(2, count + 2):
        outputs[n] = numerator @ inputs[n - 2:n + 1][::-1] - denominator[1:] @ outputs[n - 2:n][::-1]
    outputs = outputs[2:] + slow * ratio ** np.arange(count)
    outputs += noise * np.random.default_rng(seed).standard_normal(count)

    held = outputs[np.minimum((time / PERIOD).astype(int), count - 1)]
    drive = source(time)
    return {
        "time": time,
        "p1": np.interp(time, corners, levels),
        "outp": VCM + held / 2,
        "outn": VCM - held / 2,
        "inp": VCM + drive / 2,
        "inn": VCM - drive / 2,
    }


def pole_of(denominator):
    pole = np.roots(denominator)[0]
    s = 2 / PERIOD * (pole - 1) / (pole + 1)
    return abs(s) / (2 * math.pi), abs(s) / (-2 * s.real)


def check_biquad(result, tolerance):
    for name, frequency in response.TONES.items():
        expected = 20 * math.log10(abs(biquad_gain(frequency)))
        assert result[f"gain_{name}_db"] == pytest.approx(expected, abs=tolerance), name


def test_biquad_from_rest_early_window():
    result = figures(biquad_record())
    check_biquad(result, 1e-3)
    assert result["pole_f_khz"] == pytest.approx(10.0, rel=1e-3)
    assert result["pole_q"] == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert result["gain_dc_sign"] == 1


def test_reference_biquad_has_target_pole():
    numerator, denominator = bilinear()
    assert biquad_gain(0.0) == pytest.approx(1.0, abs=1e-12)
    frequency, quality = pole_of(denominator)
    assert frequency == pytest.approx(10e3, rel=1e-9)
    assert quality == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_plain_dft_is_off_in_early_window():
    # The transient left at 30 us moves a plain DFT by far more than the fit's tolerance
    time, inputs, outputs = response.sample(biquad_record(), 30e-6, 200e-6)
    elapsed = time - time[0]
    worst = 0.0
    for frequency in response.TONES.values():
        phase = np.exp(-2j * math.pi * frequency * elapsed)
        gain = np.mean(outputs * phase) / np.mean(inputs * phase)
        worst = max(worst, abs(20 * math.log10(abs(gain / biquad_gain(frequency)))))
    assert worst > 0.05


def test_biquad_with_output_noise():
    result = figures(biquad_record(noise=1e-5))
    check_biquad(result, 0.01)


def test_unmodelled_slow_mode_fails():
    with pytest.raises(MeasureError, match="uV RMS"):
        figures(biquad_record(slow=SLOW_MODE, ratio=SLOW_RATIO))


def test_real_transient_fails_on_search_edge():
    # A lone real mode is a pair with theta at zero, below the search range
    data = record(settling=0.0)
    mode = 0.01 * np.exp(-0.02 * data["time"] / PERIOD)
    data = dict(data, outp=data["outp"] + mode / 2, outn=data["outn"] - mode / 2)
    with pytest.raises(MeasureError, match="edge of the search range"):
        figures(data)


def test_ill_conditioned_fit_fails(monkeypatch):
    monkeypatch.setattr(response, "MAX_CONDITION", 1.0)
    with pytest.raises(MeasureError, match="ill-conditioned"):
        figures(record())


@pytest.mark.parametrize("deviations", [{5e3: 0.3, 20e3: -0.1}, {5e3: -0.1, 20e3: 0.3}, {5e3: 0.1, 20e3: -0.3}, {5e3: -0.3, 20e3: 0.1}])
def test_largest_deviation_wins(deviations):
    gains = {frequency: butterworth(frequency) * 10 ** (value / 20) for frequency, value in deviations.items()}
    result = figures(record(gains))
    assert result["dev_5k_db"] == pytest.approx(deviations[5e3], abs=1e-3)
    assert result["dev_20k_db"] == pytest.approx(deviations[20e3], abs=1e-3)
    assert result["dev_db"] == pytest.approx(0.3, abs=1e-3)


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
