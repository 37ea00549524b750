import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import common, logic  # noqa: E402
from measure.common import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
COUNTS = {
    "counts_tb": ([CASES / "counts_tb.sv"], ("checks", "failures")),
    "counts_reset_tb": ([CASES / "counts_reset_tb.sv"], ("samples", "unknown_outputs")),
}


def with_bench(top, names=("checks", "failures")):
    return {top: ([CASES / f"{top}.sv"], names), "counts_reset_tb": COUNTS["counts_reset_tb"]}


# RUNNER

def test_counts_pass_through(tmp_path):
    assert logic.run_benches(COUNTS, tmp_path) == {"failures": 3, "unknown_outputs": 2, "checks": 12}
    assert (tmp_path / "counts_tb.log").read_text().startswith("error: a check failed")


@pytest.mark.parametrize("top, message", [
    ("missing_tb", "ended without failures"),
    ("garbled_tb", "garbled line: 'failures = 3x'"),
    ("broken_tb", "does not compile"),
])
def test_bad_bench_fails(tmp_path, top, message):
    with pytest.raises(MeasureError, match=message):
        logic.run_benches(with_bench(top), tmp_path)


def test_bench_without_checks_fails(tmp_path):
    with pytest.raises(MeasureError, match="no checks"):
        logic.run_benches(with_bench("idle_tb"), tmp_path)


def test_parser():
    assert logic.figures("checks = 7\nfailures = 0\n", ("checks", "failures")) == {"checks": 7, "failures": 0}
    for text in ("checks = 7\nfailures = -1\n", "checks = 7\nfailures=0\n", "checks = 7\nfailures = 0 of 7\n"):
        with pytest.raises(MeasureError, match="garbled"):
            logic.figures(text, ("checks", "failures"))
    with pytest.raises(MeasureError, match="twice"):
        logic.figures("checks = 7\nfailures = 0\nfailures = 0\n", ("checks", "failures"))


def test_error_exits_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "BENCHES", with_bench("broken_tb"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert common.main("measure.logic", logic.run, []) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "does not compile" in output.err


# MODEL BENCHES

def test_reset_bench_counts_unknown_outputs(tmp_path):
    sources = [CASES / "clkgen_unknown.sv", logic.RTL / "clkgen_reset_tb.sv"]
    text = logic.simulate("clkgen_reset_tb", sources, tmp_path)
    assert logic.figures(text, ("samples", "unknown_outputs"))["unknown_outputs"] == 5


def test_model_benches(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "measure.logic"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    # 18 checks a cycle over 601 cycles, and the checks of the power-down sequence.
    assert done.stdout == "failures = 0\nunknown_outputs = 0\nchecks = 10902\n"


# SYNTHESIS
# read_slang refuses the model's # delays unless it is told to ignore them.

def test_model_reads_into_yosys(tmp_path):
    assert shutil.which("yosys"), "yosys is not on the path"
    netlist = tmp_path / "clkgen.json"
    script = f"read_slang --ignore-timing rtl/clkgen.sv; synth -top clkgen; write_json {netlist}"
    done = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    module = json.loads(netlist.read_text())["modules"]["clkgen"]
    ports = {name: port["direction"] for name, port in module["ports"].items()}
    outputs = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")
    assert ports == {"clk": "input", "pd": "input", **{name: "output" for name in outputs}}
    assert module["cells"]
