import pytest

from trim import ota_bench
from trim.search import FULL_SCALE, trim_search


def levels(step_mv, carry16=None, carry32=None):
    # offset moved by magnitude m, with the steps into 16 and 32 set apart
    result = [0.0]
    for magnitude in range(1, FULL_SCALE + 1):
        step = {16: carry16, 32: carry32}.get(magnitude)
        result.append(result[-1] + (step_mv if step is None else step))
    return result


def dac(offset_mv, table):
    reads = []

    def read(code):
        reads.append(code)
        return offset_mv + (1 if code >= 0 else -1) * table[abs(code)]

    return read, reads


# CARRY STEPS

@pytest.mark.parametrize("carry16, carry32", [(0.15, 0.25), (0.25, 0.15)])
def test_carry_steps_keep_their_carries(carry16, carry32):
    read, _ = dac(-3.0, levels(0.2, carry16, carry32))
    result = trim_search(read)
    steps = ota_bench.carry_steps(read, result.reads, result.code)
    assert steps[16] == pytest.approx(carry16, abs=1e-12)
    assert steps[32] == pytest.approx(carry32, abs=1e-12)


def test_negative_side_steps_are_positive_for_a_monotonic_dac():
    read, _ = dac(3.0, levels(0.2, 0.18, 0.22))
    result = trim_search(read)
    assert result.code < 0
    steps = ota_bench.carry_steps(read, result.reads, result.code)
    assert steps[16] == pytest.approx(0.18, abs=1e-12)
    assert steps[32] == pytest.approx(0.22, abs=1e-12)


def test_backward_step_reads_negative():
    read, _ = dac(-6.0, levels(0.2, carry32=-0.1))
    steps = ota_bench.carry_steps(read, [], 20)
    assert steps[32] == pytest.approx(-0.1, abs=1e-12)
    assert steps[16] == pytest.approx(0.2, abs=1e-12)


def test_codes_already_read_are_not_read_again():
    read, reads = dac(-3.0, levels(0.2))
    known = [(15, 0.0), (16, 0.2), (32, 3.4)]
    steps = ota_bench.carry_steps(read, known, 16)
    assert reads == [31]
    assert steps[16] == pytest.approx(0.2, abs=1e-12)
    assert steps[32] == pytest.approx(3.4 - (-3.0 + 31 * 0.2), abs=1e-12)


# PRINTED FIGURES

class FakeReader:
    def __init__(self, folder, header, netlist, vdd):
        self.read_dac, self.codes = dac(-5.0, levels(0.2, 0.17, 0.23))
        self.start = {}
        self.cells = ""
        self.runs = 0
        self.worst_cm_err_mv = 0.001

    def read(self, code, temp, name=None):
        self.runs += 1
        return self.read_dac(code) + 0.01 * (temp - 27.0) / 100


def test_bench_prints_carry_steps(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(ota_bench, "environment", lambda: (tmp_path, "header", "netlist", 3.3, "1"))
    monkeypatch.setattr(ota_bench, "Reader", FakeReader)
    ota_bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["step_carry16_mv"]) == pytest.approx(0.17, abs=1e-6)
    assert float(printed["step_carry32_mv"]) == pytest.approx(0.23, abs=1e-6)
    assert int(printed["code"]) == 25
