import math
import os
import re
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
HALF_CLOCK = PERIOD / 2  # the filter's read trails its input by this much beyond the low-pass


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


def record(gains=None, delay=HALF_CLOCK, offset=0.0, amplitude=None, settling=SETTLING):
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
    assert abs(result["phase_20k_deg"]) < 0.01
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


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_at_one_tone(factor):
    gains = {20e3: butterworth(20e3) * factor}
    result = figures(record(gains))
    assert result["dev_20k_db"] == pytest.approx(6.02, abs=0.01)
    assert result["dev_db"] == pytest.approx(6.02, abs=0.01)
    assert result["gain_20k_db"] == pytest.approx(-12.304 + 20 * math.log10(factor), abs=0.01)


def test_known_dc_offset():
    result = figures(record(offset=0.002))
    assert result["gain_dc_db"] == pytest.approx(20 * math.log10(1.01), abs=1e-4)
    assert abs(result["gain_5k_db"] - 20 * math.log10(abs(butterworth(5e3)))) < 1e-3


def test_swapped_output_fails_wide():
    # The gains keep their magnitudes and every tone reads 20 log10(3) dB, the distance of -1 from 1
    data = record()
    swapped = dict(data, outp=data["outn"], outn=data["outp"])
    straight = figures(data)
    crossed = figures(swapped)
    for name in response.TONES:
        assert crossed[f"gain_{name}_db"] == pytest.approx(straight[f"gain_{name}_db"], abs=1e-6)
        assert crossed[f"dev_{name}_db"] == pytest.approx(20 * math.log10(3), abs=1e-3)
        assert abs(crossed[f"phase_{name}_deg"]) == pytest.approx(180, abs=0.01)
    assert crossed["dev_db"] > 9.5
    assert straight["dev_db"] < 1e-3
    assert crossed["gain_dc_sign"] == -1
    assert straight["gain_dc_sign"] == 1


@pytest.mark.parametrize("degrees", [1.0, 3.0, -3.0])
def test_phase_error_at_10k(degrees):
    gains = {10e3: butterworth(10e3) * np.exp(1j * math.radians(degrees))}
    result = figures(record(gains))
    expected = 20 * math.log10(1 + 2 * math.sin(math.radians(abs(degrees)) / 2))
    assert result["phase_10k_deg"] == pytest.approx(degrees, abs=0.01)
    assert result["dev_10k_db"] == pytest.approx(expected, abs=1e-3)
    assert result["dev_db"] == pytest.approx(expected, abs=1e-3)
    assert result["gain_10k_db"] == pytest.approx(-3.0103, abs=1e-3)
    assert abs(result["dev_5k_db"]) < 1e-3 and abs(result["dev_20k_db"]) < 1e-3


def test_three_degrees_fail_the_row():
    result = figures(record({10e3: butterworth(10e3) * np.exp(-1j * math.radians(3))}))
    assert result["dev_db"] > 0.25


@pytest.mark.parametrize("phase_10k, loss_20k", [(2.0, -0.1), (0.5, -0.3)])
def test_larger_of_phase_and_gain_error_wins(phase_10k, loss_20k):
    gains = {10e3: butterworth(10e3) * np.exp(1j * math.radians(phase_10k)), 20e3: butterworth(20e3) * 10 ** (loss_20k / 20)}
    result = figures(record(gains))
    from_phase = 20 * math.log10(1 + 2 * math.sin(math.radians(phase_10k) / 2))
    assert result["dev_10k_db"] == pytest.approx(from_phase, abs=1e-3)
    assert result["dev_20k_db"] == pytest.approx(-loss_20k, abs=1e-3)
    assert result["dev_db"] == pytest.approx(max(from_phase, -loss_20k), abs=1e-3)


def test_read_a_clock_late_shows_as_phase():
    # Reading a whole clock after the input, not half a clock, turns 20 kHz by 3.6 degrees more
    result = figures(record(delay=PERIOD))
    assert result["phase_20k_deg"] == pytest.approx(-3.6, abs=0.01)
    assert result["phase_5k_deg"] == pytest.approx(-0.9, abs=0.01)
    assert result["dev_20k_db"] == pytest.approx(20 * math.log10(1 + 2 * math.sin(math.radians(1.8))), abs=1e-3)
    assert abs(result["gain_20k_db"] + 12.304) < 1e-3


def test_arbitrary_gains_keep_their_magnitudes():
    gains = {0.0: 1.0, 5e3: 0.8 * np.exp(0.7j), 10e3: 0.5 * np.exp(-1.2j), 20e3: 0.25 * np.exp(2.5j)}
    result = figures(record(gains))
    assert result["gain_5k_db"] == pytest.approx(20 * math.log10(0.8), abs=1e-3)
    assert result["gain_10k_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert result["gain_20k_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-3)
    assert result["phase_5k_deg"] == pytest.approx(math.degrees(0.7 - np.angle(butterworth(5e3))), abs=0.01)


@pytest.mark.parametrize("ratio, expected", [(10 ** (0.1 / 20), 0.1), (10 ** (-0.1 / 20), 0.1), (-1.0, 9.542),
                                             (2.0, 6.021), (0.5, 6.021), (1j, 7.656)])
def test_deviation_of_a_known_ratio(ratio, expected):
    assert response.deviation_db(ratio) == pytest.approx(expected, abs=1e-3)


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


# SWITCHED-CAPACITOR BIQUAD FROM REST
TAKEN = 0.95e-6  # C1 takes the input at the end of p2, this far into each clock
CHANGED = 0.75e-6  # the output moves in p2, this far into the clock after its input was taken


def capacitor_ratios():
    # k1 to k4 of the present design, from the generated capacitor sizes (CA = CB = 16 units)
    sizes = {name: float(value) for name, value in re.findall(r"\.param (\w+)_um=([\d.]+)", (ROOT / "netlists" / "capsizes.inc").read_text())}
    return [sizes[f"c{branch}"] ** 2 / (16 * sizes["unit"] ** 2) for branch in (1, 2, 3, 4)]


def bilinear():
    # 10 kHz, Q 0.707 low-pass through s = 2/T (z - 1)/(z + 1)
    natural = 2 * math.pi * 10e3
    quality = 1 / math.sqrt(2)
    scale = 2 / PERIOD
    denominator = np.array([scale**2 + scale * natural / quality + natural**2, 2 * (natural**2 - scale**2),
                            scale**2 - scale * natural / quality + natural**2])
    numerator = natural**2 * np.array([1.0, 2.0, 1.0])
    return numerator / denominator[0], denominator / denominator[0]


def denominator(ratios):
    # (1 - 1/z)(1 + k4 - 1/z) + k2 k3 / z
    k1, k2, k3, k4 = ratios
    return np.array([1 + k4, -(2 + k4 - k2 * k3), 1.0])


def biquad_gain(frequency, ratios):
    # From the input as read at the end of p1 to the output read there, a clock and a half later
    k1, k2, k3, k4 = ratios
    powers = np.exp(-2j * math.pi * frequency * PERIOD * np.arange(3))
    return k1 * k3 / (denominator(ratios) @ powers) * np.exp(-2j * math.pi * frequency * 1.5 * PERIOD)


def biquad_record(ratios, noise=0.0, slow=0.0, ratio=0.99, seed=1):
    # First integrator in p1 and second in p2, from rest at t = 0, with the output held through p1
    corners, levels = clock()
    time = np.union1d(np.arange(0, STOP, 50e-9), corners)
    count = int(round(STOP / PERIOD))
    k1, k2, k3, k4 = ratios

    def source(instants):
        return BENCH_DC + sum(BENCH_TONE * np.sin(2 * math.pi * frequency * instants) for frequency in (5e3, 10e3, 20e3))

    taken = source(np.arange(count) * PERIOD + TAKEN)
    v1 = 0.0
    out = 0.0
    outputs = np.zeros(count)
    for n in range(count):
        v1 += k1 * taken[n] - k2 * out
        out = (out + k3 * v1) / (1 + k4)
        outputs[n] = out
    outputs += slow * ratio ** np.arange(count)
    outputs += noise * np.random.default_rng(seed).standard_normal(count)

    index = np.floor((time - PERIOD - CHANGED) / PERIOD).astype(int)
    held = np.where(index >= 0, outputs[np.clip(index, 0, count - 1)], 0.0)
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


def check_biquad(result, ratios, tolerance):
    for name, frequency in response.TONES.items():
        expected = biquad_gain(frequency, ratios) / response.target(frequency, PERIOD)
        assert result[f"gain_{name}_db"] == pytest.approx(20 * math.log10(abs(biquad_gain(frequency, ratios))), abs=tolerance), name
        assert result[f"phase_{name}_deg"] == pytest.approx(math.degrees(np.angle(expected)), abs=20 * tolerance), name


def test_present_design_reads_its_small_deviation():
    # The ideal biquad with the present ratios sits 0.018 dB above the low-pass at 20 kHz, where
    # the bilinear numerator's 1 / cos^2(pi f T) outweighs the frequency warping.
    ratios = capacitor_ratios()
    result = figures(biquad_record(ratios))
    check_biquad(result, ratios, 1e-3)
    assert 0.012 < result["dev_20k_db"] < 0.022
    assert result["dev_db"] == result["dev_20k_db"]
    assert abs(result["phase_20k_deg"]) < 0.1
    assert 10.00 < result["pole_f_khz"] < 10.05
    assert 0.706 < result["pole_q"] < 0.708
    assert result["gain_dc_sign"] == 1


def test_present_design_with_swapped_output_fails_wide():
    data = biquad_record(capacitor_ratios())
    result = figures(dict(data, outp=data["outn"], outn=data["outp"]))
    assert result["dev_db"] > 9.5
    assert result["gain_dc_sign"] == -1


def test_present_ratios_match_the_bilinear_poles():
    frequency, quality = pole_of(denominator(capacitor_ratios()))
    assert frequency == pytest.approx(10e3, rel=1e-3)
    assert quality == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    numerator, reference = bilinear()
    assert denominator(capacitor_ratios()) / denominator(capacitor_ratios())[0] == pytest.approx(reference, abs=2e-4)


def test_reference_biquad_has_target_pole():
    numerator, denominator = bilinear()
    frequency, quality = pole_of(denominator)
    assert numerator.sum() / denominator.sum() == pytest.approx(1.0, abs=1e-12)
    assert frequency == pytest.approx(10e3, rel=1e-9)
    assert quality == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_plain_dft_is_off_in_early_window():
    # The transient left at 30 us moves a plain DFT by far more than the fit's tolerance
    ratios = capacitor_ratios()
    time, inputs, outputs = response.sample(biquad_record(ratios), 30e-6, 200e-6)
    elapsed = time - time[0]
    worst = 0.0
    for frequency in response.TONES.values():
        phase = np.exp(-2j * math.pi * frequency * elapsed)
        gain = np.mean(outputs * phase) / np.mean(inputs * phase)
        worst = max(worst, abs(20 * math.log10(abs(gain / biquad_gain(frequency, ratios)))))
    assert worst > 0.05


def test_biquad_with_output_noise():
    ratios = capacitor_ratios()
    check_biquad(figures(biquad_record(ratios, noise=1e-5)), ratios, 0.01)


def test_unmodelled_slow_mode_fails():
    with pytest.raises(MeasureError, match="uV RMS"):
        figures(biquad_record(capacitor_ratios(), slow=SLOW_MODE, ratio=SLOW_RATIO))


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
    assert result["dev_5k_db"] == pytest.approx(abs(deviations[5e3]), abs=1e-3)
    assert result["dev_20k_db"] == pytest.approx(abs(deviations[20e3]), abs=1e-3)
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
