import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
BENCH = ROOT / "benches" / "clkgen_check.sp"
TIMING = ROOT / "rtl" / "clkgen_timing.svh"
CELLS = [ROOT / "cells" / "tgate.sp", ROOT / "cells" / "clkgen.sp"]
FIGURES = ("nonoverlap_ns", "lead_ns", "edge_ns", "idd_ua", "skew_ns", "rail_mv")
LIMITS = ("GAP_NS", "LEAD_NS", "SKEW_NS", "EDGE_NS", "RAIL_MV")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The default reltol keeps the three corners inside a minute; against reltol=1e-4 the
# figures moved by 3% or less.
OPTIONS = ".options method=gear"
SECONDS = 300

CORNERS = {
    "tt": ("tt", 3.3, 27),
    "ff_cold": ("ff", 3.6, -40),
    "ss_hot": ("ss", 3.0, 125),
}


class SimulationError(Exception):
    pass


# RUNNING

def wrapper(process, vdd, temp, includes):
    models = KIT / "models"
    passive = {"tt": "typ", "ss": "wcs", "ff": "bcs"}[process]
    lines = [f"* clkgen_check at {process} {vdd} V {temp} C", f".lib {models / 'cornerMOShv.lib'} mos_{process}",
             f".lib {models / 'cornerRES.lib'} res_{passive}", f".lib {models / 'cornerCAP.lib'} cap_{passive}",
             f".temp {temp}", OPTIONS]
    lines += [f".include {path}" for path in includes]
    # The last .param wins, which overrides the bench's own default.
    lines += [f".param vdd={vdd}", ".end", ""]
    return "\n".join(lines)


def simulate(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    init = (KIT / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=SECONDS)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problems = [line.strip() for line in log.splitlines()
                if re.match(r"\s*(error\b|Error\b)", line) or re.search(r"\bfailed!", line)]
    if done.returncode != 0 or problems:
        raise SimulationError(f"ngspice exit {done.returncode} in {folder}: " + "; ".join(problems[:5]))
    return log


def figures(log, names=FIGURES):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match and match[1] in names:
            if not re.fullmatch(NUMBER, match[2]):
                raise SimulationError(f"figure {match[1]} is not a number: {match[2]!r}")
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"missing figures: {', '.join(missing)}")
    return found


def run_corner(folder, name):
    process, vdd, temp = CORNERS[name]
    return figures(simulate(folder / name, wrapper(process, vdd, temp, [*CELLS, BENCH])))


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clkgen")
    # Two at a time, the most the shared machine allows.
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(run_corner, folder, name) for name in CORNERS}
    return {name: run.exception() or run.result() for name, run in runs.items()}


# TARGETS
# The limits are the ones that the generator's SystemVerilog model and its testbench take.

def limits(text):
    found = {}
    for match in re.finditer(r"(?m)^\s*localparam\s+real\s+(\w+)\s*=\s*([^;]*);", text):
        if not re.fullmatch(NUMBER, match[2].strip()):
            raise SimulationError(f"limit {match[1]} is not a number: {match[2]!r}")
        found[match[1]] = float(match[2])
    missing = [name for name in LIMITS if name not in found]
    if missing:
        raise SimulationError(f"missing limits: {', '.join(missing)}")
    return found


@pytest.mark.parametrize("name", list(CORNERS))
def test_targets(corners, name):
    result = corners[name]
    if isinstance(result, Exception):
        raise result
    limit = limits(TIMING.read_text())
    assert result["nonoverlap_ns"] >= limit["GAP_NS"], result
    assert result["lead_ns"] >= limit["LEAD_NS"], result
    assert result["skew_ns"] <= limit["SKEW_NS"], result
    assert 0 < result["edge_ns"] <= limit["EDGE_NS"], result
    assert result["rail_mv"] <= limit["RAIL_MV"], result
    assert result["idd_ua"] > 0, result


def test_limit_reader():
    text = TIMING.read_text()
    assert limits("localparam real GAP_NS = 7.5;\n" + text.replace("GAP_NS", "OLD_NS"))["GAP_NS"] == 7.5
    with pytest.raises(SimulationError, match="missing limits: LEAD_NS"):
        limits(text.replace("LEAD_NS", "LEADS_NS"))
    with pytest.raises(SimulationError, match="not a number"):
        limits(re.sub(r"SKEW_NS = [^;]*;", "SKEW_NS = 0.5ns;", text))


# NODES PAST THE RAILS
# Every node of the generator must stay within 300 mV of the rails, below where its drain junctions
# conduct. The old long-channel delay stages reached 850 mV.

INTERNAL = ("clock", "clock_b", "request1", "request2", "early1_b", "early1", "late1_b", "late1", "early2_b",
            "early2", "late2_b", "late2", "xgap1.slow", "xlead1.slow", "xgap2.slow", "xlead2.slow")
OUTPUTS = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")


def swing_deck(vdd):
    loads = "\n".join(f"c{node} {node} 0 0.7p" for node in OUTPUTS)
    nodes = [f"xdut.{node}" for node in INTERNAL] + list(OUTPUTS)
    return f"""* clkgen internal swing
vdd vdd 0 {vdd}
vclock source 0 pulse(0 {vdd} 50n 2n 2n 498n 1u)
rclock source clk 1k
xdut clk 0 p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
{loads}
.control
set num_threads=1
save {' '.join(nodes)}
tran 1n 3.05u 0 2n
wrdata swing.dat {' '.join(f'v({node})' for node in nodes)}
.endc
"""


def read_swing(path, vdd, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise SimulationError(f"{path} holds {data.shape} values, not {count} node columns")
    values = data[:, 1::2]
    return 1e3 * max(float(values.max()) - vdd, -float(values.min()))


@pytest.mark.parametrize("name", ["ff_cold", "tt"])
def test_internal_swing(tmp_path, name):
    process, vdd, temp = CORNERS[name]
    (tmp_path / "swing.sp").write_text(swing_deck(vdd))
    simulate(tmp_path, wrapper(process, vdd, temp, [*CELLS, tmp_path / "swing.sp"]))
    swing_mv = read_swing(tmp_path / "swing.dat", vdd, len(INTERNAL) + len(OUTPUTS))
    assert swing_mv <= 300, f"{swing_mv:.0f} mV past a rail at {name}"


def test_swing_reader(tmp_path):
    path = tmp_path / "swing.dat"
    np.savetxt(path, [[0, 0.1, 0, 3.45], [1e-9, -0.2, 1e-9, 3.3]])
    assert read_swing(path, 3.3, 2) == pytest.approx(200)
    np.savetxt(path, [[0, 0.1, 0], [1e-9, -0.2, 1e-9]])
    with pytest.raises(SimulationError):
        read_swing(path, 3.3, 2)


# MEASUREMENT CHECKS
# A stand-in clkgen made of sources with known edges, under capacitor stand-ins for the switches.
# Times are 50% crossings in ns within the first cycle, with the first and second edge durations.
# In case a, p1b stops 30 mV short of vdd, which moves its crossings by about 10 ps.

CASE_A = {
    "p1e": (60, 540, 2, 2), "p1eb": (60.2, 540.3, 2, 2),
    "p1": (63, 545, 2, 2), "p1b": (63, 545.1, 2, 2),
    "p2e": (552, 1040, 2, 2), "p2eb": (552.5, 1041, 2, 2),
    "p2": (556, 1046, 2, 2), "p2b": (556, 1046.4, 4, 2),
}
EXPECT_A = {"nonoverlap_ns": 6.89, "lead_ns": 4.7, "edge_ns": 3.2, "idd_ua": 10.0, "skew_ns": 1.0, "rail_mv": 30.0}

# Here the worst gap is from p2 to p1, the worst lead is in phase 2, the slowest edge rises,
# and p2eb stops 50 mV short of vdd, which moves its crossings by 15 ps.
CASE_B = {
    "p1e": (60, 538, 2, 2), "p1eb": (61.2, 538.5, 2, 2),
    "p1": (66, 545, 5, 2), "p1b": (66.3, 545, 2, 2),
    "p2e": (550, 1051, 2, 2), "p2eb": (551, 1050, 2, 2),
    "p2": (554, 1055.5, 2, 2), "p2b": (554.2, 1055.6, 2, 2),
}
EXPECT_B = {"nonoverlap_ns": 4.4, "lead_ns": 4.5, "edge_ns": 4.0, "idd_ua": 20.0, "skew_ns": 1.2, "rail_mv": 50.0}


def stand_in(edges, ohms, short=(None, 0)):
    lines = [".subckt clkgen clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss", f"rsupply vdd vss {ohms}"]
    for node, (on, off, first, second) in edges.items():
        start = on - first / 2
        width = off - second / 2 - start - first
        high = f"{{vdd-{short[1]}}}" if short[0] == node else "{vdd}"
        levels = f"0 {high}" if not node.endswith("b") else f"{high} 0"
        lines.append(f"v{node} {node} vss pulse({levels} {start}n {first}n {second}n {width}n 1u)")
    lines += [".ends clkgen", "", ".subckt tgate a b on onb vdd vss", "con on vss 5f", "conb onb vss 10f", ".ends tgate", ""]
    return "\n".join(lines)


def run_stand_in(folder, text):
    (folder / "stand_in.sp").write_text(text)
    return simulate(folder, wrapper("tt", 3.3, 27, [folder / "stand_in.sp", BENCH]))


@pytest.mark.parametrize("edges, ohms, short, expected", [
    (CASE_A, "330k", ("p1b", 0.03), EXPECT_A),
    (CASE_B, "165k", ("p2eb", 0.05), EXPECT_B),
], ids=["a", "b"])
def test_known_edges(tmp_path, edges, ohms, short, expected):
    result = figures(run_stand_in(tmp_path, stand_in(edges, ohms, short)))
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=0.02, rel=0.005), name


def test_missing_edge_fails(tmp_path):
    edges = dict(CASE_A)
    del edges["p2e"]
    text = stand_in(edges, "330k").replace(".ends clkgen", "vp2e p2e vss 0\n.ends clkgen", 1)
    with pytest.raises(SimulationError, match="error: an edge of p2e "):
        run_stand_in(tmp_path, text)


def test_parser_rejects_garbled_and_missing():
    good = "\n".join(f"{name} = 1.5e+00" for name in FIGURES)
    assert figures(good)["lead_ns"] == 1.5
    with pytest.raises(SimulationError, match="missing"):
        figures(good.replace("lead_ns = 1.5e+00", ""))
    with pytest.raises(SimulationError, match="not a number"):
        figures(good.replace("edge_ns = 1.5e+00", "edge_ns = 1.5e+00x"))


def test_ngspice_is_there():
    assert shutil.which("ngspice"), "ngspice is not on the path"
    assert (KIT / ".spiceinit").is_file(), f"{KIT / '.spiceinit'} is missing"
