import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dac_reference"
SPEC = importlib.util.spec_from_file_location("dacref", ROOT / "sweeps" / "dac_reference" / "dacref.py")
dacref = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dacref)


# SPREAD
def test_spread_of_known_values():
    mean, deviation, lowest, highest = dacref.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert deviation == pytest.approx(math.sqrt(5 / 3))
    assert (lowest, highest) == (1.0, 4.0)


@pytest.mark.parametrize("values", [[0.19, 0.21], [0.21, 0.19]])
def test_spread_picks_extremes_in_either_order(values):
    assert dacref.spread(values)[2:] == (0.19, 0.21)


@pytest.mark.parametrize("values", [[], [0.2], [0.2, float("nan")]])
def test_spread_refuses_too_few_or_bad_values(values):
    with pytest.raises(ValueError):
        dacref.spread(values)


# LOG PARSING
def test_parse_reads_each_figure():
    log = "Doing analysis at TEMP = 27\nidac_ua = 2.500000e+00\nidd_ua = 1.350000e+02\n"
    assert dacref.parse(log, dacref.OP_FIGURES) == {"idac_ua": 2.5, "idd_ua": 135.0}


@pytest.mark.parametrize("log", ["idac_ua = 2.5\n",
                                 "idac_ua = 2.5\nidac_ua = 2.6\nidd_ua = 135\n",
                                 "idac_ua = 2.5.1\nidd_ua = 135\n",
                                 "idac_ua = nan\nidd_ua = 135\n",
                                 "Error: no such vector idd\nidac_ua = 2.5\nidd_ua = 135\n"])
def test_parse_fails_on_missing_repeated_garbled_or_error(log):
    with pytest.raises(dacref.RunError):
        dacref.parse(log, dacref.OP_FIGURES)


# OPERATING POINT
# The stub bias cell sinks exactly 2 uA from the DAC's diode, so a sign or scale slip shows at once.
@pytest.mark.parametrize("seed", [0, 1])
def test_op_reads_the_sunk_current(tmp_path, seed):
    figures = dacref.run("op", CASES / "bias_sink_2u.sp", seed, tmp_path)
    assert figures["idac_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures["idd_ua"] > 10.0


def test_op_fails_on_a_broken_netlist(tmp_path):
    with pytest.raises(dacref.RunError):
        dacref.run("op", CASES / "bias_garbled.sp", 0, tmp_path)


def test_op_fails_without_a_netlist(tmp_path):
    with pytest.raises(dacref.RunError):
        dacref.run("op", CASES / "no_such_bias.sp", 0, tmp_path)
