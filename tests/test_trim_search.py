import math

import pytest

from trim.dcbench import SimulationError, deck_text, drift, first_error, own_cells, parse_log
from trim.search import FULL_SCALE, TrimError, code_bits, trim_search


def synthetic_dac(offset_mv, levels_mv):
    """Offset after trim for a DAC whose magnitude m moves the offset by levels_mv[m]."""
    assert len(levels_mv) == FULL_SCALE + 1 and levels_mv[0] == 0

    def read(code):
        assert -FULL_SCALE <= code <= FULL_SCALE
        direction = 1 if code >= 0 else -1
        return offset_mv + direction * levels_mv[abs(code)]

    return read


def uniform_levels(step_mv):
    return [step_mv * magnitude for magnitude in range(FULL_SCALE + 1)]


def alternating_levels():
    # steps of 0.18 and 0.21 mV in turn, so level(2j) = 0.39 j
    levels = [0.0]
    for transition in range(FULL_SCALE):
        levels.append(levels[-1] + (0.18 if transition % 2 == 0 else 0.21))
    return levels


def low_msb_levels():
    # 0.2 mV steps with the MSB 0.3 mV short, so the step from 31 to 32 is -0.1 mV
    return [0.2 * magnitude - (0.3 if magnitude >= 32 else 0.0) for magnitude in range(FULL_SCALE + 1)]


# SIGN AND DNL

def test_negative_offset_irregular_steps():
    result = trim_search(synthetic_dac(-3.05, alternating_levels()))
    assert result.code == 16
    assert result.residual_mv == pytest.approx(0.07, abs=1e-9)
    assert result.reads[0] == (0, pytest.approx(-3.05))
    assert [code for code, _ in result.reads] == [0, 32, 16, 8, 12, 14, 15, 15, 14, 16]


def test_positive_offset_non_monotonic_msb():
    # the search stops at -32 (+0.06 mV), and the lower neighbour -31 (-0.04 mV) is the best code
    result = trim_search(synthetic_dac(6.16, low_msb_levels()))
    assert result.code == -31
    assert result.residual_mv == pytest.approx(-0.04, abs=1e-9)
    assert [code for code, _ in result.reads] == [0, -32, -48, -40, -36, -34, -33, -32, -31, -33]


def test_best_code_is_global_best_for_monotonic_dac():
    levels = uniform_levels(0.193)
    for offset in (-11.9, -4.321, -0.05, 0.05, 0.7, 8.888, 12.1):
        read = synthetic_dac(offset, levels)
        result = trim_search(read)
        best = min(range(-FULL_SCALE, FULL_SCALE + 1), key=lambda code: abs(read(code)))
        assert result.code == best, offset
        assert abs(result.residual_mv) <= 0.193 / 2 + 1e-12


def test_zero_offset_keeps_code_zero():
    result = trim_search(synthetic_dac(0.0, uniform_levels(0.2)))
    assert result.code == 0
    assert result.residual_mv == 0.0


# SATURATION

@pytest.mark.parametrize("offset, code, residual", [(15.0, -63, 2.4), (-15.0, 63, -2.4)])
def test_offset_beyond_range_saturates(offset, code, residual):
    result = trim_search(synthetic_dac(offset, uniform_levels(0.2)))
    assert result.code == code
    assert result.residual_mv == pytest.approx(residual, abs=1e-9)
    assert [abs(read_code) for read_code, _ in result.reads][-2:] == [63, 62]


# BAD READS

def test_read_that_raises_makes_search_raise():
    calls = []

    def read(code):
        calls.append(code)
        if len(calls) == 3:
            raise RuntimeError("ngspice failed")
        return 1.0 - 0.2 * code

    with pytest.raises(RuntimeError, match="ngspice failed"):
        trim_search(read)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "", "garbled"])
def test_unusable_read_fails(value):
    with pytest.raises(TrimError):
        trim_search(lambda code: value if code != 0 else 1.5)


# CODE TO PINS

def test_code_bits():
    assert code_bits(0) == (0, [0, 0, 0, 0, 0, 0])
    assert code_bits(5) == (0, [1, 0, 1, 0, 0, 0])
    assert code_bits(-5) == (1, [1, 0, 1, 0, 0, 0])
    assert code_bits(-63) == (1, [1, 1, 1, 1, 1, 1])
    assert code_bits(32) == (0, [0, 0, 0, 0, 0, 1])


@pytest.mark.parametrize("code", [64, -64, 1.0, True, None])
def test_code_bits_rejects_bad_codes(code):
    with pytest.raises(TrimError):
        code_bits(code)


# OTA BENCH READS

CLEAN_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Circuit: * vasbq trim read, code -5 at -40 c
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
read_offset_mv = -1.234567890e-01
read_cm_err_mv = 3.000000000e-03
read_above_cmref = 4.710000000e-02
read_slope = -3.200000000e+02
read_ops = 2.000000000e+00
"""


def test_parse_log_reads_figures():
    figures = parse_log(CLEAN_LOG, -40.0)
    assert figures["read_offset_mv"] == pytest.approx(-0.123456789, abs=1e-12)
    assert figures["read_above_cmref"] == pytest.approx(0.0471)
    assert figures["read_ops"] == 2


@pytest.mark.parametrize("change", [
    ("read_ops = 2.000000000e+00\n", ""),
    ("-1.234567890e-01", "nan"),
    ("-1.234567890e-01", "-1.2.3"),
    ("read_slope", "read_offset_mv = 1\nread_slope"),
    ("Doing analysis", "Error: no such vector v(outp)\nDoing analysis"),
    ("Doing analysis", "Warning: gmin stepping failed\nDoing analysis"),
    ("TEMP = -40.000000", "TEMP = 27.000000"),
])
def test_parse_log_rejects_bad_logs(change):
    with pytest.raises(SimulationError):
        parse_log(CLEAN_LOG.replace(*change), -40.0)


def test_first_error_names_the_line():
    log = "\nNote: No compatibility mode selected!\n\nError: unknown subckt: xdac.xmcasp\n    in line no. 17\n"
    assert first_error(log) == "Error: unknown subckt: xdac.xmcasp"
    assert first_error(CLEAN_LOG) == ""


def test_parse_log_rejects_empty_log():
    with pytest.raises(SimulationError):
        parse_log("", 27.0)


def test_drift_is_highest_minus_lowest():
    assert drift([0.1, -0.2, 0.3, 0.05]) == pytest.approx(0.5)
    assert drift([0.05, 0.3, -0.2, 0.1]) == pytest.approx(0.5)
    assert drift([-1.0, -3.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[0.1], [], [0.1, math.nan]])
def test_drift_rejects_short_or_bad_sweeps(values):
    with pytest.raises(ValueError):
        drift(values)


def test_deck_sets_pins_and_temperature():
    text = deck_text(-5, -40.0, "/run/header.spice", "/run/cells.spice", 3.3, 0.05, -300.0)
    pins = dict(line.split()[0:4:3] for line in text.split("\n") if line.startswith("vt"))
    assert pins == {"vts": "{vdd}", "vt5": "0", "vt4": "0", "vt3": "0", "vt2": "{vdd}", "vt1": "0", "vt0": "{vdd}"}
    assert text.index('.include "/run/header.spice"') < text.index(".temp -40") < text.index("/run/cells.spice")
    positive = deck_text(5, 27.0, "h", "n", 3.3, 0.05, -300.0)
    assert "vts ts_src 0 0\n" in positive and "vt0 t0_src 0 {vdd}\n" in positive


def test_own_cells_fill_in_what_the_netlist_lacks(tmp_path):
    (tmp_path / "cells").mkdir()
    for cell in ("ota", "bias"):
        (tmp_path / "cells" / f"{cell}.sp").write_text(f".subckt {cell} a b\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt trimdac a b\n.ends\n.SUBCKT ota a b\n.ends\n")
    assert own_cells(netlist, tmp_path) == f'.include "{(tmp_path / "cells" / "bias.sp").resolve()}"'
    netlist.write_text(".subckt ota a b\n.ends\n.subckt bias a b\n.ends\n")
    with pytest.raises(SimulationError):
        own_cells(netlist, tmp_path)
