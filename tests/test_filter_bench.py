import pytest

from trim import filter_bench
from trim.dcbench import SimulationError
from trim.search import TrimResult

REAL_VALUE = filter_bench.Session.value


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt trimdac a b\n.ends\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_VDD", "3.3")):
        monkeypatch.setenv(name, str(value))
    return tmp_path


class FakeSession:
    """Answers like ngspice: the transient under the first setting stalls, the second runs through."""
    decks = []

    def __init__(self, deck, folder, log="filtrim.log"):
        self.text = deck.read_text()
        FakeSession.decks.append(self.text)
        self.now_us = 0.0
        self.stops = []

    def command(self, text, minutes=1):
        stalls = filter_bench.SETTINGS[0] in self.text
        if text == "status":
            return "1    save outp\n" + "".join(f"{number}    stop when time > 1u\n" for number in self.stops)
        if text.startswith("delete"):
            self.stops.remove(int(text.split()[1]))
        if text.startswith(("tran", "resume")):
            if stalls:
                raise filter_bench.Stalled("ngspice stalled during 'tran'")
        if text.startswith("stop when time >"):
            self.stops.append(len(self.stops) + 2)
            self.now_us = float(text.split(">")[1].strip().rstrip("u"))
        if text.startswith("print time"):
            return f"time[length(time)-1] = {self.now_us * 1e-6:.9e}\n"
        if text.startswith("meas"):
            name = text.split()[2]
            # 0.1 mV of differential offset a code away from code +3
            level = 0.5e-4 * (3 - FakeSession.code) * (1 if name.endswith("outp") else -1)
            return f"{name} = {level:.9e}\n"
        return ""

    def value(self, name, reply):
        return REAL_VALUE(self, name, reply)

    def close(self):
        pass


def test_deck_carries_the_setting(signoff_env):
    text = filter_bench.deck_text(signoff_env / "header.spice", signoff_env / "cells.spice", "method=gear reltol=1e-4")
    assert ".option rshunt=1e12 method=gear reltol=1e-4" in text
    assert "@" not in text


def test_stall_restarts_with_the_next_setting(signoff_env, monkeypatch, capsys):
    FakeSession.decks = []
    FakeSession.code = 0

    def search(read):
        for code in (0, 3):
            FakeSession.code = code
            read(code)
        return TrimResult(code=3, residual_mv=0.0, reads=[(0, 0.3), (3, 0.0)])

    monkeypatch.setattr(filter_bench, "Session", FakeSession)
    monkeypatch.setattr(filter_bench, "trim_search", search)
    filter_bench.main()
    out = capsys.readouterr()
    assert len(FakeSession.decks) == 2
    assert filter_bench.SETTINGS[1] in FakeSession.decks[1]
    assert "solver_attempts = 2" in out.out
    assert "offset_abs_mv = 0" in out.out


def test_lost_save_fails(signoff_env, monkeypatch):
    class Forgetful(FakeSession):
        def command(self, text, minutes=1):
            return "" if text == "status" else super().command(text, minutes)

    monkeypatch.setattr(filter_bench, "Session", Forgetful)
    with pytest.raises(SimulationError, match="save"):
        filter_bench.main()


def test_every_setting_stalled_fails(signoff_env, monkeypatch):
    class Stalling(FakeSession):
        def command(self, text, minutes=1):
            if text.startswith(("tran", "resume")):
                raise filter_bench.Stalled("ngspice stalled during 'tran'")
            return super().command(text, minutes)

    monkeypatch.setattr(filter_bench, "Session", Stalling)
    with pytest.raises(SimulationError, match="every solver setting stalled"):
        filter_bench.main()
