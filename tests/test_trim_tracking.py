import re

import pytest

from trim import tracking
from trim.dcbench import SimulationError


class FakeReader:
    """Offset of a DAC whose step is 0.2 mV at 27 C and scales with temperature by the given factors."""
    scale = {-40.0: 0.8, 27.0: 1.0, 125.0: 1.3}

    def __init__(self, folder, header, netlist, vdd):
        self.reads = []

    def read(self, code, temp):
        self.reads.append((code, temp))
        return 1.5 + 0.2 * code * self.scale[temp]


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setattr(tracking, "Reader", FakeReader)
    monkeypatch.setattr(tracking, "signoff_environment", lambda: (tmp_path, "header", "netlist", 3.3, ""))
    return monkeypatch


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_trim_voltages_and_their_change(bench, capsys):
    tracking.main()
    out = figures(capsys.readouterr().out)
    assert out["trim_c30_cold_mv"] == pytest.approx(4.8)
    assert out["trim_c30_room_mv"] == pytest.approx(6.0)
    assert out["trim_c30_hot_mv"] == pytest.approx(7.8)
    assert out["trim_change_pct"] == pytest.approx(50.0)
    assert len(out) == 3 * 4 + 1


def test_seeded_run_fails(bench):
    bench.setattr(tracking, "signoff_environment", lambda: ("folder", "header", "netlist", 3.3, "4"))
    with pytest.raises(SimulationError, match="nominal"):
        tracking.main()


def test_trim_that_moves_down_fails(bench):
    bench.setattr(FakeReader, "scale", {-40.0: -0.8, 27.0: 1.0, 125.0: 1.3})
    with pytest.raises(SimulationError, match="not up"):
        tracking.main()
