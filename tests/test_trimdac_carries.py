import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps" / "dac_seeds"))

import carries  # noqa: E402


@pytest.mark.parametrize("coding", [carries.old_coding, carries.new_coding, carries.three_segment_bits])
def test_matched_units_give_two_units_a_code(coding):
    sizes, output = coding()
    assert sum(sizes) == 126
    assert np.allclose(output(np.array(sizes, float)), 2 * carries.CODES)


def test_new_coding_moves_one_unit_about_code_zero():
    sizes, output = carries.new_coding()
    currents = np.array(sizes, float)
    currents[7:] *= 1.05  # half b 5% strong
    levels = output(currents)
    zero = list(carries.CODES).index(0)
    assert levels[zero] - levels[zero - 1] == pytest.approx(2.0)
    assert levels[zero + 1] - levels[zero] == pytest.approx(2.1)


def test_old_coding_doubles_the_halves_mismatch_at_the_sign():
    sizes, output = carries.old_coding()
    currents = np.array(sizes, float)
    currents[6:] *= 1.01  # half b 1% strong, 0.63 units
    levels = output(currents)
    zero = list(carries.CODES).index(0)
    assert levels[zero] - levels[zero - 1] == pytest.approx(2.0 + 2 * 0.63)


def test_group_variance_follows_the_area():
    parameters = {"delvto": 0.0045, "factuo": 0.004, "dw": 0.0, "dl": 0.0}
    one = carries.group_variance(1, parameters, 10.0)
    assert carries.group_variance(16, parameters, 10.0) == pytest.approx(16 * one)
