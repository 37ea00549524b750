import math
import re

import numpy as np
import pytest

from trim import filter_bench
from trim.dcbench import SimulationError
from trim.search import FULL_SCALE, TrimResult

REAL_VALUE = filter_bench.Session.value
STEP_MV = 0.39        # one trim step at the filter input
VCM = 1.65
VDD = 3.3
SPREAD = [(10.00e3, 0.706), (10.00e3, 0.707), (10.05e3, 0.706), (10.05e3, 0.707)]

RUSAGE = """Total iterations = 9000
Transient iterations = 8000
Circuit Equations = 400
Transient timepoints = 3200
Accepted timepoints = 3100
Rejected timepoints = 100
Transient iterations for the last time point = 2
"""


class SyntheticFilter:
    """Sampled biquad of unity DC gain whose input steps to the offset that the trim code sets."""

    def __init__(self, frequency, quality, start_v=0.0):
        pole = filter_bench.sampled_pole(frequency, quality)
        self.a1, self.a2 = 2 * pole.real, -abs(pole) ** 2
        self.last = [start_v, start_v]

    def clock(self, target_v):
        value = self.a1 * self.last[0] + self.a2 * self.last[1] + (1 - self.a1 - self.a2) * target_v
        self.last = [value, self.last[0]]
        return value


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOShv.lib mos_tt_mismatch\n.temp 27\n.param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt trimdac a b\n.ends\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_SEED", "7")):
        monkeypatch.setenv(name, str(value))
    return tmp_path


class FakeSession:
    """Answers like ngspice in pipe mode, for a synthetic filter clocked once a microsecond. The trim
    code is decoded from the levels that the bench puts on the pin sources."""
    frequency, quality = 10.025e3, 0.7065
    offset_mv = 0.3       # at code 0
    step_mv = -0.1        # a positive code moves the offset down here, unlike the real DAC
    start_v = 0.0
    stalls = ()           # settings under which the transient stalls
    decks = []
    sessions = []

    def __init__(self, deck, folder, log="filtrim.log"):
        self.text = deck.read_text()
        type(self).decks.append(self.text)
        type(self).sessions.append(self)
        self.filter = SyntheticFilter(self.frequency, self.quality, self.start_v)
        self.pins = {source: 0.0 for source in ("vts", "vt5", "vt4", "vt3", "vt2", "vt1", "vt0")}
        self.outputs = []
        self.now_us = 0.0
        self.stops = {}
        self.commands = []
        self.codes = []

    def code(self):
        magnitude = sum(1 << bit for bit in range(6) if self.pins[f"vt{bit}"] > VDD / 2)
        return -magnitude if self.pins["vts"] > VDD / 2 else magnitude

    def advance(self):
        stop = min(self.stops.values())
        code = self.code()
        self.codes.append(code)
        while len(self.outputs) + 0.48 <= stop:
            self.outputs.append(self.filter.clock(1e-3 * (self.offset_mv + self.step_mv * code)))
        self.now_us = stop + 5e-4

    def line(self, text):
        self.commands.append(text)
        words = text.split()
        if text == "status":
            return "1    save outp\n2    save outn\n" + "".join(f"{number}    stop when time > 1u\n" for number in self.stops)
        if words[0] == "delete":
            del self.stops[int(words[1])]
        elif text.startswith("stop when time >"):
            self.stops[max(self.stops, default=2) + 1] = float(words[-1].rstrip("u"))
        elif words[0] in ("tran", "resume"):
            if any(setting in self.text for setting in self.stalls):
                raise filter_bench.Stalled("ngspice stalled during 'tran'")
            self.advance()
        elif words[0] == "alter":
            self.pins[words[1]] = float(words[-1])
        elif text.startswith("print time"):
            return f"time[length(time)-1] = {self.now_us * 1e-6:.9e}\n"
        elif words[0] == "meas":
            name, node, at = words[2], words[4], float(words[5].split("=")[1])
            clock = math.floor(at * 1e6)
            if at * 1e6 > self.now_us or clock >= len(self.outputs):
                return f"Error: measure  {name}  find(AT) : out of interval\n"
            half = self.outputs[clock] / 2
            return f"{name}             =  {VCM + half if node == 'v(outp)' else VCM - half:.9e}\n"
        elif text == "rusage all":
            return RUSAGE
        return ""

    def command(self, text):
        return "".join(self.line(line) for line in text.split("\n"))

    def value(self, name, reply):
        return REAL_VALUE(self, name, reply)

    def close(self):
        pass


@pytest.fixture
def fake(monkeypatch):
    class Fake(FakeSession):
        decks = []
        sessions = []

    monkeypatch.setattr(filter_bench, "Session", Fake)
    return Fake


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# READ FIT

def test_fit_returns_the_constant_under_the_model_pole():
    pole = filter_bench.sampled_pole()
    step = np.arange(24)
    values = 0.0123 + 0.5 * abs(pole) ** step * np.cos(np.angle(pole) * step + 0.3)
    fit = filter_bench.fit_read(values)
    assert fit.constant == pytest.approx(0.0123, abs=1e-12)
    assert fit.amplitude == pytest.approx(0.5, rel=1e-9)
    assert fit.residual < 1e-12


def test_sampled_pole_decays_near_ten_kilohertz():
    pole = filter_bench.sampled_pole(10e3, 0.707)
    assert -1 / math.log(abs(pole)) == pytest.approx(22.5, abs=0.1)  # clocks a decay
    assert np.angle(pole) == pytest.approx(2 * math.pi * 10e3 * 1e-6 * math.sqrt(0.5), rel=2e-3)


@pytest.mark.parametrize("values", [[0.1] * 7, [0.1] * 23 + [float("nan")], [[0.1] * 12] * 2])
def test_short_or_garbled_window_fails(values):
    with pytest.raises(SimulationError):
        filter_bench.fit_read(values)


@pytest.mark.parametrize("frequency, quality", SPREAD)
@pytest.mark.parametrize("change", [32, 16, 8, 4, 2, 1])
@pytest.mark.parametrize("direction", [1, -1])
def test_read_error_over_the_pole_spread(frequency, quality, change, direction):
    # Settled at -12 mV, then a change of this many codes, read after its settling time. A leftover
    # transient of a whole step at every phase comes on top.
    worst = 0.0
    for phase in np.linspace(0, 2 * math.pi, 8, endpoint=False):
        synthetic = SyntheticFilter(frequency, quality, -12e-3)
        synthetic.last = [-12e-3 + 1e-3 * change * STEP_MV * math.cos(phase),
                          -12e-3 + 1e-3 * change * STEP_MV * math.cos(phase - 0.0445)]
        target = -12e-3 + direction * 1e-3 * change * STEP_MV
        for _ in range(filter_bench.settle_clocks(change)):
            synthetic.clock(target)
        fit = filter_bench.fit_read([synthetic.clock(target) for _ in range(filter_bench.WINDOW)])
        error_mv = abs(1e3 * (fit.constant - target))
        assert error_mv <= fit.bound_mv
        worst = max(worst, error_mv)
    assert worst < 0.1 * STEP_MV


def test_settling_grows_with_the_code_change():
    clocks = [filter_bench.settle_clocks(change) for change in (1, 2, 4, 8, 16, 32, 63)]
    assert clocks == sorted(clocks) and clocks[0] == filter_bench.SETTLE_MIN and clocks[-1] < 40
    with pytest.raises(Exception):
        filter_bench.settle_clocks(0)


# BENCH AGAINST A STAND-IN NGSPICE

def test_reads_return_the_session_offsets(signoff_env, fake, monkeypatch, capsys):
    reads = []

    def search(read):
        for code in (0, 3):
            reads.append(read(code))
        return TrimResult(code=3, residual_mv=reads[1], reads=[(0, reads[0]), (3, reads[1])])

    monkeypatch.setattr(filter_bench, "trim_search", search)
    filter_bench.main()
    assert reads == [pytest.approx(0.3, abs=0.005), pytest.approx(0.0, abs=0.005)]
    assert fake.sessions[0].codes[-1] == 3
    out = figures(capsys.readouterr().out)
    assert out["offset_untrimmed_mv"] == pytest.approx(0.3, abs=0.005)


def test_pins_of_each_code():
    class Recorder:
        def __init__(self):
            self.commands = []

        def command(self, text):
            self.commands.append(text)
            return ""

    expected = {
        5: {"vts": 0, "vt0": VDD, "vt2": VDD},
        -5: {"vts": VDD, "vt0": VDD, "vt2": VDD},
        32: {"vts": 0, "vt5": VDD},
        -63: {"vts": VDD, **{f"vt{bit}": VDD for bit in range(6)}},
        0: {"vts": 0},
    }
    for code, high in expected.items():
        recorder = Recorder()
        filter_bench.FilterTrim(recorder, VDD).set_code(code)
        levels = {}
        for command in recorder.commands:
            source, level = re.fullmatch(r"alter (\w+) dc = (\S+)", command).groups()
            levels[source] = float(level)
        assert levels == {source: high.get(source, 0) for source in ("vts", "vt5", "vt4", "vt3", "vt2", "vt1", "vt0")}


@pytest.mark.parametrize("frequency, quality", [SPREAD[0], SPREAD[3]])
@pytest.mark.parametrize("offset_mv", [-13.17, 4.05, 21.9])
def test_trim_on_a_synthetic_filter(signoff_env, fake, capsys, frequency, quality, offset_mv):
    # the real DAC's direction and step, and a power-up state 100 mV away
    fake.frequency, fake.quality = frequency, quality
    fake.offset_mv, fake.step_mv, fake.start_v = offset_mv, STEP_MV, 0.1
    filter_bench.main()
    text = capsys.readouterr().out
    out = figures(text)

    reads = [(int(code), float(value)) for code, value in re.findall(r"(?m)^code ([-+]\d+): (\S+) mV", text)]
    assert len(reads) >= 7
    for code, value in reads:
        assert value == pytest.approx(offset_mv + STEP_MV * code, abs=filter_bench.TOLERANCE_MV), code

    best = min(range(-FULL_SCALE, FULL_SCALE + 1), key=lambda code: abs(offset_mv + STEP_MV * code))
    assert out["code"] == best
    assert out["offset_mv"] == pytest.approx(offset_mv + STEP_MV * best, abs=filter_bench.TOLERANCE_MV)
    assert out["offset_untrimmed_mv"] == pytest.approx(offset_mv, abs=filter_bench.TOLERANCE_MV)
    assert out["clocks"] <= 500
    assert out["solver_attempts"] == 1
    assert out["points_per_clock"] == pytest.approx(3200 / out["clocks"], rel=1e-4)
    assert out["iterations_per_point"] == pytest.approx(2.5)
    assert out["read_bound_max_mv"] <= filter_bench.TOLERANCE_MV


def test_run_takes_five_nanosecond_steps(signoff_env, fake):
    filter_bench.main()
    transients = [command for command in fake.sessions[0].commands if command.startswith("tran")]
    assert transients == [f"tran 5n {filter_bench.MAX_CLOCKS}u 0 5n uic"]


def test_slow_transient_fails(signoff_env, fake):
    # the model's own pole, so the fit is exact, and 100 V to decay
    fake.start_v = 100.0
    with pytest.raises(SimulationError, match="windows"):
        filter_bench.main()


def test_foreign_pole_fails(signoff_env, fake):
    fake.frequency, fake.start_v = 5e3, 0.1
    with pytest.raises(SimulationError, match="not the filter's step transient"):
        filter_bench.main()


def test_garbled_sample_fails(signoff_env, monkeypatch):
    class Garbled(FakeSession):
        def line(self, text):
            reply = super().line(text)
            return reply.replace("=  1.", "=  x1.") if text.startswith("meas") and "c50_" in text else reply

    monkeypatch.setattr(filter_bench, "Session", Garbled)
    with pytest.raises(SimulationError, match="c50_outp printed 0 times"):
        filter_bench.main()


def test_missing_sample_fails(signoff_env, monkeypatch):
    class Short(FakeSession):
        def advance(self):
            super().advance()
            del self.outputs[-1]

    monkeypatch.setattr(filter_bench, "Session", Short)
    with pytest.raises(SimulationError, match="printed 0 times"):
        filter_bench.main()


# SOLVER

def test_first_setting_is_the_trapezoidal_rule():
    assert filter_bench.SETTINGS == ("method=trap reltol=1e-3", "method=gear reltol=1e-4")


def test_stall_restarts_with_the_next_setting(signoff_env, fake, capsys):
    fake.stalls = (filter_bench.SETTINGS[0],)
    filter_bench.main()
    out = capsys.readouterr()
    assert len(fake.decks) == 2
    assert ".option rshunt=1e12 method=gear reltol=1e-4" in fake.decks[1]
    assert figures(out.out)["solver_attempts"] == 2
    assert "stalled" in out.err


def test_every_setting_stalled_fails(signoff_env, fake):
    fake.stalls = filter_bench.SETTINGS
    with pytest.raises(SimulationError, match="every solver setting stalled"):
        filter_bench.main()


def test_lost_save_fails(signoff_env, monkeypatch):
    class Forgetful(FakeSession):
        def line(self, text):
            return "" if text == "status" else super().line(text)

    monkeypatch.setattr(filter_bench, "Session", Forgetful)
    with pytest.raises(SimulationError, match="save"):
        filter_bench.main()


@pytest.mark.parametrize("label", ["Transient timepoints", "Transient iterations", "Rejected timepoints"])
def test_rusage_without_a_field_fails(label):
    assert filter_bench.usage(RUSAGE) == {"points": 3200, "iterations": 8000, "rejected": 100}
    with pytest.raises(SimulationError, match=label):
        filter_bench.usage(re.sub(rf"(?m)^{label} = .*\n", "", RUSAGE))
    with pytest.raises(SimulationError, match=label):
        filter_bench.usage(re.sub(rf"(?m)^({label} = ).*$", r"\g<1>12x", RUSAGE))


# DECK AND ENVIRONMENT

def test_deck_carries_the_setting(signoff_env):
    text = filter_bench.deck_text(signoff_env / "header.spice", signoff_env / "cells.spice", "method=gear reltol=1e-4")
    assert ".option rshunt=1e12 method=gear reltol=1e-4" in text
    assert "@" not in text


def test_breakpoints_are_included(signoff_env):
    text = filter_bench.deck_text(signoff_env / "header.spice", signoff_env / "cells.spice")
    assert f'.include "{filter_bench.BREAKPOINTS.resolve()}"' in text
    assert text.index("breakpoints.inc") < text.index("xdut ")


def test_missing_breakpoints_fail(signoff_env, fake, monkeypatch):
    monkeypatch.setattr(filter_bench, "BREAKPOINTS", filter_bench.ROOT / "benches" / "no_such_file.inc")
    with pytest.raises(SimulationError, match="no_such_file.inc is missing"):
        filter_bench.main()


def test_seed_without_mismatch_models_fails(signoff_env, fake):
    (signoff_env / "header.spice").write_text(".lib cornerMOShv.lib mos_tt\n.temp 27\n")
    with pytest.raises(SimulationError, match="no mismatch"):
        filter_bench.main()


def test_run_outside_signoff_fails(signoff_env, fake, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED")
    with pytest.raises(SimulationError, match="SIGNOFF_SEED not set"):
        filter_bench.main()
