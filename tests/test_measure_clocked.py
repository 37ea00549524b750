import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import clocked  # noqa: E402
from measure.common import MeasureError  # noqa: E402


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota inp inn outp outn cmc foldp foldn vbp vbcp vbcn vbn vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def test_deck_keeps_the_corner_supply(signoff_env):
    header, netlist = signoff_env
    text = clocked.deck_text("response", header, netlist, "method=trap reltol=1e-3")
    assert ".param vdd=3.3" not in text
    assert text.index(f'.include "{header}"') < text.index("vdd vdd 0")
    assert text.index(".option method=trap reltol=1e-3") > text.index(".option rshunt")
    assert '.include "' + str(ROOT / "cells" / "ota.sp") not in text
    assert '.include "' + str(ROOT / "cells" / "bias.sp") + '"' in text


def test_header_without_supply_fails(signoff_env):
    header, netlist = signoff_env
    header.write_text(".temp 27\n")
    with pytest.raises(MeasureError, match="sets no vdd"):
        clocked.deck_text("startup", header, netlist, "method=trap reltol=1e-3")


RUSAGE = "Transient iterations = 70500\nTransient timepoints = 23500\nwall_seconds = 470\n"  # 235 clocks


def write_record(folder, bench, end_us):
    (folder / clocked.DATA[bench]).write_text(f"time p1\n0 0\n{end_us}e-6 3.3\n")


def test_stalled_run_is_repeated(signoff_env, monkeypatch, tmp_path):
    calls = []

    def attempt(bench, folder, header, netlist, setting, index):
        calls.append(setting)
        if index == 1:
            return None, "Timestep too small"
        write_record(folder, bench, 235)
        return setting, "idd_ua = 221.4\n" + RUSAGE

    monkeypatch.setattr(clocked, "attempt", attempt)
    monkeypatch.setitem(clocked.POSTS, "response", lambda argv: {"dev_db": 0.01})
    figures = clocked.run(["response"])
    assert figures == {"dev_db": 0.01, "solver_attempts": 2, "idd_ua": pytest.approx(221.4),
                       "points_per_clock": pytest.approx(100), "iterations_per_point": pytest.approx(3),
                       "seconds_per_clock": pytest.approx(2)}
    assert calls == list(clocked.SETTINGS["response"][:2])


def test_record_ending_early_fails(signoff_env, monkeypatch, tmp_path):
    def attempt(bench, folder, header, netlist, setting, index):
        write_record(folder, bench, 40)
        return setting, RUSAGE

    monkeypatch.setattr(clocked, "attempt", attempt)
    monkeypatch.setitem(clocked.POSTS, "startup", lambda argv: {"t_start_us": 10.0})
    with pytest.raises(MeasureError, match="before the bench's stop time"):
        clocked.run(["startup"])


def test_missing_rusage_fails(signoff_env, monkeypatch, tmp_path):
    def attempt(bench, folder, header, netlist, setting, index):
        write_record(folder, bench, 62)
        return setting, "wall_seconds = 10\n"

    monkeypatch.setattr(clocked, "attempt", attempt)
    monkeypatch.setitem(clocked.POSTS, "startup", lambda argv: {"t_start_us": 10.0})
    with pytest.raises(MeasureError, match="rusage"):
        clocked.run(["startup"])


def test_attempt_deletes_the_last_record(signoff_env, monkeypatch, tmp_path):
    header, netlist = signoff_env
    write_record(tmp_path, "startup", 62)

    def ngspice(command, cwd, stdout, stderr, timeout):
        stdout.write("Timestep too small\n")
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(clocked.subprocess, "run", ngspice)
    used, text = clocked.attempt("startup", tmp_path, header, netlist, "method=trap reltol=1e-3", 1)
    assert used is None
    assert not (tmp_path / "startup.dat").exists()


def test_every_deck_has_breakpoints_and_rusage():
    for bench in clocked.POSTS:
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        assert ".include breakpoints.inc" in text
        assert text.index("rusage all") > text.index("\ntran ")


def test_every_setting_stalled_fails(signoff_env, monkeypatch):
    monkeypatch.setattr(clocked, "attempt", lambda *args: (None, "Timestep too small"))
    with pytest.raises(MeasureError, match="every solver setting stalled"):
        clocked.run(["startup"])


@pytest.mark.parametrize("text", ["idd_ua = -3.1\n", "no current here\n", "idd_ua = 1\nidd_ua = 2\n"])
def test_bad_supply_current_fails(signoff_env, monkeypatch, text):
    def attempt(bench, folder, header, netlist, setting, index):
        write_record(folder, bench, 235)
        return setting, text + RUSAGE

    monkeypatch.setattr(clocked, "attempt", attempt)
    monkeypatch.setitem(clocked.POSTS, "response", lambda argv: {"dev_db": 0.01})
    with pytest.raises(MeasureError):
        clocked.run(["response"])


def test_unknown_bench_fails(signoff_env):
    with pytest.raises(MeasureError, match="usage"):
        clocked.run(["noise"])


def clock_source(text):
    """The bench clock's source line, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(r"(?im)^vclk\s+\S+\s+\S+\s+(.*)$", joined)
    assert len(found) == 1
    return found[0].strip()


def test_every_clock_edge_starts_on_the_breakpoint_grid():
    # The breakpoint comb follows edges every 500 ns from t = 0, so a clock off that grid would lose it.
    from trim import filter_bench

    decks = {bench: (ROOT / "benches" / f"{bench}.sp").read_text() for bench in clocked.POSTS}
    decks["filtrim"] = filter_bench.DECK
    for bench, text in decks.items():
        source = clock_source(text)
        if source.lower().startswith("pulse"):
            assert source.replace(" ", "") == "pulse(0{vdd}02n2n498n1u)", bench
            continue
        values = source[source.index("(") + 1:source.rindex(")")].split()
        points = [(float(values[i].rstrip("u")), values[i + 1]) for i in range(0, len(values), 2)]
        edges = [start for (start, low), (_, high) in zip(points, points[1:]) if low != high]
        assert edges, bench
        assert all(abs(edge / 0.5 - round(edge / 0.5)) < 1e-9 for edge in edges), (bench, edges)
