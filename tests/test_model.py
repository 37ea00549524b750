import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import table  # noqa: E402
from measure.common import MeasureError  # noqa: E402
from measure.table import TableError  # noqa: E402
from model import analysis, bench, blocks  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
PERIOD = 1e-6


# SAMPLED STEP RESPONSE
# A first-order step of 10 us from 20.25 us, with p1 high in the first half of each clock and the
# output frozen from the fall of p1 to the next rise, as the filter's output is.

def clocked_record(size=0.8, start=20.25e-6, tau=10e-6, clocks=60, swap=False):
    time = np.arange(0, clocks * PERIOD, 5e-9)
    phase = np.mod(time, PERIOD)
    p1 = np.where(phase < PERIOD / 2, 3.3, 0.0)
    held = np.floor(time / PERIOD) * PERIOD
    output = np.where(held > start, size * (1 - np.exp(-(held - start) / tau)), 0.0)
    step = np.where(time > start, size, 0.0)
    sign = -1 if swap else 1
    return {"time": time, "p1": p1, "outp": 1.65 + sign * output / 2, "outn": 1.65 - sign * output / 2,
            "inp": 1.65 + sign * step / 2, "inn": 1.65 - sign * step / 2}


def model_record(size=0.8, start=20.25e-6, tau=10e-6, clocks=60, skew=0.001, swap=False):
    time = np.arange(clocks) * PERIOD + PERIOD / 2 + skew * PERIOD
    held = np.floor(time / PERIOD) * PERIOD
    output = np.where(held > start, size * (1 - np.exp(-(held - start) / tau)), 0.0)
    step = np.where(time > start, size, 0.0)
    sign = -1 if swap else 1
    return {"time": time, "outp": 1.65 + sign * output / 2, "outn": 1.65 - sign * output / 2,
            "inp": 1.65 + sign * step / 2, "inn": 1.65 - sign * step / 2}


def test_samples_of_a_known_step():
    instants, outputs, inputs = analysis.transistor_samples(clocked_record(), 20.25e-6, 30)
    assert instants[0] == pytest.approx(20.5e-6, abs=6e-9)
    assert np.allclose(np.diff(instants), PERIOD, atol=1e-8)
    # Read at the end of p1, the output still holds the value made a clock before
    expected = 0.8 * (1 - np.exp(-np.maximum(np.floor(instants / PERIOD) * PERIOD - 20.25e-6, 0) / 10e-6))
    assert np.allclose(outputs, expected, atol=1e-12)
    assert outputs[0] == 0 and outputs[5] == pytest.approx(0.8 * (1 - math.exp(-4.75 / 10)))
    analysis.check_step(inputs, instants, 20.25e-6, 0.8, "transistor")


def test_model_agrees_with_itself():
    instants, outputs, _ = analysis.transistor_samples(clocked_record(), 20.25e-6, 30)
    model_out, model_in = analysis.model_samples(model_record(), instants, PERIOD)
    error, _ = analysis.step_error(outputs, model_out)
    assert error == pytest.approx(0, abs=1e-12)
    analysis.check_step(model_in, instants, 20.25e-6, 0.8, "model")


def test_known_error_in_percent_of_full_scale():
    instants, outputs, _ = analysis.transistor_samples(clocked_record(), 20.25e-6, 30)
    model_out, _ = analysis.model_samples(model_record(tau=12e-6), instants, PERIOD)
    difference = np.abs(outputs - model_out)
    error, worst = analysis.step_error(outputs, model_out)
    assert error == pytest.approx(100 * difference.max() / 2.0)
    assert worst == int(np.argmax(difference))
    assert analysis.step_error([0.0, 0.5], [0.0, 0.52])[0] == pytest.approx(1.0)


def test_worst_difference_in_both_orders():
    transistor = np.array([0.0, 0.3, 0.6, 0.8])
    late = np.array([0.0, 0.31, 0.6, 0.84])
    early = np.array([0.0, 0.34, 0.6, 0.81])
    assert analysis.step_error(transistor, late) == (pytest.approx(2.0), 3)
    assert analysis.step_error(transistor, early) == (pytest.approx(2.0), 1)
    assert analysis.step_error(late, transistor) == (pytest.approx(2.0), 3)
    assert analysis.step_error(early, transistor) == (pytest.approx(2.0), 1)


def test_swapped_sign_is_caught():
    instants, outputs, _ = analysis.transistor_samples(clocked_record(), 20.25e-6, 30)
    swapped = model_record(swap=True)
    model_out, model_in = analysis.model_samples(swapped, instants, PERIOD)
    error, _ = analysis.step_error(outputs, model_out)
    assert error > 40
    with pytest.raises(MeasureError, match="swapped or missing step"):
        analysis.check_step(model_in, instants, 20.25e-6, 0.8, "model")
    _, _, inputs = analysis.transistor_samples(clocked_record(swap=True), 20.25e-6, 30)
    with pytest.raises(MeasureError, match="swapped or missing step"):
        analysis.check_step(inputs, instants, 20.25e-6, 0.8, "transistor")


def test_early_step_is_caught():
    instants, _, inputs = analysis.transistor_samples(clocked_record(), 15.25e-6, 35)
    assert sum(instants < 20.25e-6) == 5
    analysis.check_step(inputs, instants, 20.25e-6, 0.8, "transistor")
    _, _, early = analysis.transistor_samples(clocked_record(start=17.25e-6), 15.25e-6, 35)
    with pytest.raises(MeasureError, match="swapped or missing step"):
        analysis.check_step(early, instants, 20.25e-6, 0.8, "transistor")


# DERIVED PARAMETERS

def test_bandwidth_over_the_feedback_factor():
    parameters = {"ca": 12.8e-12, "c1": 0.8e-12, "c2": 0.8e-12, "cwire_vg1": 0.025e-12,
                  "cb": 12.8e-12, "c3": 0.8e-12, "c4": 1.2e-12, "cwire_vg2": 0.025e-12}
    found = blocks.bandwidths(parameters, {"loop_fu1_hz": 10e6, "loop_fu2_hz": 8e6})
    assert found["gbw1"] == pytest.approx(10e6 * 14.425 / 12.8)
    assert found["gbw2"] == pytest.approx(8e6 * 14.825 / 14.0)


def test_trim_step_and_offset_from_three_codes():
    found = blocks.trim_parameters({-16: -3.2, 0: 0.1, 16: 3.4})
    assert found["trim_step"] == pytest.approx(6.6e-3 / 32)
    assert found["offset1"] == pytest.approx(0.1e-3)
    with pytest.raises(MeasureError, match="not positive"):
        blocks.trim_parameters({-16: 3.4, 0: 0.1, 16: -3.2})
    with pytest.raises(MeasureError, match="code \\+0"):
        blocks.trim_parameters({-16: -3.2, 16: 3.4})


def test_model_rows_off_the_clock_fail():
    instants, _, _ = analysis.transistor_samples(clocked_record(), 20.25e-6, 30)
    with pytest.raises(MeasureError, match="no model row"):
        analysis.model_samples(model_record(skew=0.4), instants, PERIOD)


def test_too_few_clocks_fail():
    with pytest.raises(MeasureError, match="falls of p1"):
        analysis.transistor_samples(clocked_record(clocks=40), 20.25e-6, 30)


def test_unequal_lengths_fail():
    with pytest.raises(MeasureError):
        analysis.step_error([0.0, 0.1], [0.0])


# RECORDS AND PARAMETER FILES

def test_garbled_model_record_fails():
    with pytest.raises(TableError, match="not a number"):
        table.read(CASES / "garbled_record.dat", ("time", "outp", "outn", "inp", "inn"))


def test_missing_model_record_fails(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        table.read(tmp_path / "model_step.dat", ("time", "outp"))


def test_parameters_round_trip(tmp_path):
    names = bench.model_parameter_names()
    values = {name: 1.5 + index for index, name in enumerate(names)}
    blocks.write_parameters(tmp_path / "parameters.txt", values)
    assert blocks.read_parameters(tmp_path / "parameters.txt", names) == values


def test_garbled_parameter_file_fails():
    with pytest.raises(MeasureError, match="not a 'name = number' line"):
        blocks.read_parameters(CASES / "garbled_parameters.txt", ("c1", "c2"))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        blocks.read_parameters(tmp_path / "model_parameters.txt", ("c1",))


def test_missing_or_repeated_parameter_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("c1 = 1e-12\n")
    with pytest.raises(MeasureError, match="missing c2"):
        blocks.read_parameters(path, ("c1", "c2"))
    path.write_text("c1 = 1e-12\nc1 = 2e-12\n")
    with pytest.raises(MeasureError, match="given twice"):
        blocks.read_parameters(path, ("c1",))
    path.write_text("c1 = 1e-12\nc9 = 2e-12\n")
    with pytest.raises(MeasureError, match="unknown parameter"):
        blocks.read_parameters(path, ("c1",))


# PARAMETER FITS

def sweep(gain=9000.0, offset=20e-6, limit=2.5, shape=3.5):
    inputs = np.linspace(-1e-3, 1e-3, 401)
    return inputs, blocks.swing_output(inputs + offset, gain, limit, shape)


def test_swing_fit_recovers_a_known_curve():
    fit = blocks.fit_swing(*sweep())
    assert fit["gain"] == pytest.approx(9000, rel=1e-3)
    assert fit["offset"] == pytest.approx(20e-6, abs=1e-9)
    assert fit["limit"] == pytest.approx(2.5, rel=0.01)
    assert fit["shape"] == pytest.approx(3.5, rel=0.03)


def test_swing_fit_follows_gain_and_offset_sign():
    fit = blocks.fit_swing(*sweep(gain=18000.0, offset=-20e-6))
    assert fit["gain"] == pytest.approx(18000, rel=1e-3)
    assert fit["offset"] == pytest.approx(-20e-6, abs=1e-9)


def test_swing_fit_needs_the_whole_curve():
    inputs, outputs = sweep()
    middle = np.abs(inputs) <= 1e-4
    with pytest.raises(MeasureError, match="widen the sweep"):
        blocks.fit_swing(inputs[middle], outputs[middle])


def test_swing_fit_rejects_a_falling_output():
    inputs, outputs = sweep()
    with pytest.raises(MeasureError, match="does not rise"):
        blocks.fit_swing(inputs, -outputs)


def test_swing_curve_and_its_inverse_agree():
    inputs = np.linspace(-3e-4, 3e-4, 61)
    outputs = blocks.swing_output(inputs + 1e-5, 9000.0, 2.5, 3.5)
    assert np.allclose(blocks.hold_input(outputs, 9000.0, 1e-5, 2.5, 3.5), inputs, atol=1e-12)


def test_slew_current_of_a_known_ramp():
    time = np.linspace(0, 2e-6, 2001)
    ramp = np.clip((time - 0.2e-6) * 3e6, 0, 2.7)  # 3 V/us differential into 10 pF a side
    assert blocks.slew_current(time, ramp, 10e-12) == pytest.approx(15e-6, rel=1e-3)
    assert blocks.slew_current(time, ramp, 20e-12) == pytest.approx(30e-6, rel=1e-3)


def test_slew_without_a_ramp_fails():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasureError):
        blocks.slew_current(time, np.zeros_like(time), 10e-12)


def test_capacitor_elements_of_a_network():
    text = (CASES / "network.sp").read_text()
    lines = blocks.subcircuit_lines(text, "network")
    found = blocks.capacitor_elements(lines, "vgp", "outn")
    assert [name for name, _ in found] == ["xca1", "xca2"]
    assert [name for name, _ in blocks.capacitor_elements(lines, "vgp", "vss")] == ["cwire", "xwire"]
    assert blocks.capacitor_elements(lines, "vgp", "vgn") == []
    top = blocks.subcircuit_lines(text, None)
    assert blocks.capacitor_elements(top, "outp", "0") == [("cport", "2p")]


def test_capacitor_deck_takes_the_filter_netlists(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota inp inn outp outn cmc foldp foldn vbp vbcp vbcn vbn vdd vss\n.ends\n")
    text, names = blocks.capacitor_deck(tmp_path / "header.spice", netlist)
    assert names == [f"{role}_{side}" for role in blocks.CAPACITORS for side in "pn"]
    assert sum(line.startswith("xcap") or line.startswith("x_ca_p_") for line in text.split("\n")) == 16
    assert "x_c1_p_0 top_c1_p 0 cap_cmim w={c1_um*1u} l={c1_um*1u}" in text
    assert "c_cport_n_0 top_cport_n 0 2p" in text
    assert "x_csense_p_0 top_csense_p 0 cap_cmim" in text
    assert '.include "' + str(ROOT / "netlists" / "capsizes.inc") + '"' in text


def test_capacitor_deck_without_a_capacitor_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(blocks.CAPACITORS, "c9", ("netlists/integ1.sp", "integ1_network", (("a9p", "b9p"), ("a9n", "b9n"))))
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(MeasureError, match="no capacitor between a9p and b9p"):
        blocks.capacitor_deck(tmp_path / "header.spice", tmp_path / "cells.spice")


def test_thd_of_a_known_record():
    count, cycles = 4000, 4
    phase = 2 * math.pi * cycles * np.arange(count) / count
    samples = 0.5 * np.sin(phase) + 0.5e-3 * np.sin(3 * phase + 0.3) + 0.25e-3 * np.sin(5 * phase)
    thd, amplitude = analysis.thd_db(samples, cycles)
    assert thd == pytest.approx(10 * math.log10((1e-3 ** 2 + 0.5e-3 ** 2)), abs=1e-6)
    assert amplitude == pytest.approx(0.5, rel=1e-9)


def test_thd_of_an_incoherent_record_fails():
    count = 4000
    samples = 0.5 * np.sin(2 * math.pi * 4.3 * np.arange(count) / count)
    with pytest.raises(MeasureError, match="not coherent"):
        analysis.thd_db(samples, 4)


# MODEL IN ICARUS
# With a huge gain and bandwidth the model must follow the ideal charge equations of the biquad.

@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed to run the model")
    folder = tmp_path_factory.mktemp("model")
    return folder, blocks.read_parameters(CASES / "ideal_parameters.txt", bench.model_parameter_names())


def ideal_biquad(parameters, size, clocks):
    c1, c2, c3, c4, ca, cb = (parameters[name] for name in ("c1", "c2", "c3", "c4", "ca", "cb"))
    v1 = out = 0.0
    outputs = []
    for _ in range(clocks):
        outputs.append(out)
        v1 = v1 + (c1 * size - c2 * out) / ca
        out = (cb * out + c3 * v1) / (cb + c4)
    return np.array(outputs)


def test_model_follows_the_ideal_biquad(ideal):
    folder, parameters = ideal
    record = bench.run_model(folder, parameters, "ideal.dat",
                             {"vdd": 3.3, "stop": 300e3, "period": 1e3, "step_start": 10.25e3, "step_size": 0.8})
    output = record["outp"] - record["outn"]
    after = record["time"] > 10.25e-6
    # The first read after the step still holds the output from before C1 took it
    expected = ideal_biquad(parameters, 0.8, int(np.count_nonzero(after)) - 1)
    assert np.max(np.abs(output[after][1:] - expected)) < 1e-6
    assert output[after][-1] == pytest.approx(0.8, rel=0.01)
    assert np.allclose(record["outp"] + record["outn"], 3.3, atol=1e-12)


def test_trim_code_moves_the_offset_positive(ideal):
    folder, parameters = ideal
    record = bench.run_model(folder, parameters, "trim.dat", {"vdd": 3.3, "stop": 400e3, "period": 1e3, "code": 10})
    # OTA1's offset reaches the output doubled, through C1 and C2
    assert (record["outp"] - record["outn"])[-1] == pytest.approx(2 * 10 * parameters["trim_step"], rel=1e-3)
    record = bench.run_model(folder, parameters, "trim.dat", {"vdd": 3.3, "stop": 400e3, "period": 1e3, "code": -10})
    assert (record["outp"] - record["outn"])[-1] == pytest.approx(-2 * 10 * parameters["trim_step"], rel=1e-3)


def test_model_without_a_parameter_fails(ideal):
    folder, parameters = ideal
    partial = {name: value for name, value in parameters.items() if name != "gain1"}
    with pytest.raises(MeasureError, match="model run failed"):
        bench.run_model(folder, partial, "partial.dat", {"vdd": 3.3, "stop": 10e3, "period": 1e3})
