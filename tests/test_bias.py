import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CELLS = [ROOT / "cells" / "bias.sp", ROOT / "cells" / "trimdac.sp"]
BENCHES = {"startup": ROOT / "benches" / "bias_startup.sp", "powerdown": ROOT / "benches" / "bias_powerdown.sp"}
FIGURES = {
    "startup": ("t_start_us", "t_idac_us", "idac_ua", "idd_ua", "startup_ua", "sense_ua"),
    "powerdown": ("idd_pd_ua", "startup_pd_ua", "ibias_pd_mv", "low_mv", "high_mv", "t_wake_us", "t_wake_idac_us",
                  "idac_ua", "idd_ua", "startup_ua", "sense_ua"),
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SECONDS = 300

CORNERS = {
    "tt": ("tt", 3.3, 27),
    "ss_cold": ("ss", 3.0, -40),
    "ss_hot": ("ss", 3.0, 125),
    "ff_cold": ("ff", 3.6, -40),
    "ff_hot": ("ff", 3.6, 125),
}


class SimulationError(Exception):
    pass


# RUNNING

def deck(bench, process, vdd, temp):
    models = KIT / "models"
    passive = {"tt": "typ", "ss": "wcs", "ff": "bcs"}[process]
    lines = [f"* {bench.stem} at {process} {vdd} V {temp} C", f".lib {models / 'cornerMOShv.lib'} mos_{process}",
             f".lib {models / 'cornerRES.lib'} res_{passive}", f".lib {models / 'cornerCAP.lib'} cap_{passive}",
             f".temp {temp}"]
    lines += [f".include {path}" for path in CELLS]
    lines += bench.read_text().splitlines()[1:]
    # The last .param wins, which overrides the bench's own default.
    text = "\n".join(lines).replace("\n.end", f"\n.param vdd={vdd}\n.end")
    return text + "\n"


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=SECONDS)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problems = [line.strip() for line in log.splitlines()
                if re.match(r"\s*(error\b|Error\b)", line) or re.search(r"\bfailed!|timestep too small", line)]
    if done.returncode != 0 or problems:
        raise SimulationError(f"ngspice exit {done.returncode} in {folder}: " + "; ".join(problems[:5]))
    return log


def figures(log, names):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match and match[1] in names:
            if match[1] in found:
                raise SimulationError(f"figure {match[1]} printed twice")
            if not re.fullmatch(NUMBER, match[2]):
                raise SimulationError(f"figure {match[1]} is not a number: {match[2]!r}")
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"missing figures: {', '.join(missing)}")
    return found


def run(folder, bench, corner):
    text = deck(BENCHES[bench], *CORNERS[corner])
    return figures(simulate(folder / f"{bench}_{corner}", text), FIGURES[bench])


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    # Two at a time, the most the shared machine allows.
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {(bench, corner): pool.submit(run, folder, bench, corner) for bench in BENCHES for corner in CORNERS}
    return {key: job.exception() or job.result() for key, job in runs.items()}


def result(results, bench, corner):
    found = results[(bench, corner)]
    if isinstance(found, Exception):
        raise found
    return found


# START-UP
# The start-up must let go once the loop conducts: under 0.1 uA from it into the loop at every corner.

@pytest.mark.parametrize("corner", list(CORNERS))
def test_startup_lets_go(results, corner):
    found = result(results, "startup", corner)
    assert 0 < found["t_start_us"] < 5, found
    assert abs(found["startup_ua"]) < 0.1, found
    assert 0 < found["sense_ua"] < 0.25, found
    assert found["idac_ua"] == pytest.approx(2.43, rel=0.02), found


# POWER-DOWN
# The whole filter may draw 1 uA in power-down at tt, and the bias cell takes a small part of it.

@pytest.mark.parametrize("corner", list(CORNERS))
def test_powerdown_and_wake(results, corner):
    found = result(results, "powerdown", corner)
    assert found["idd_pd_ua"] < (0.01 if corner == "tt" else 0.1), found
    assert abs(found["startup_pd_ua"]) < 0.01, found
    assert found["ibias_pd_mv"] < 50, found
    assert found["low_mv"] < 50 and found["high_mv"] < 50, found
    assert 0 < found["t_wake_us"] < 5, found
    assert abs(found["startup_ua"]) < 0.1, found
    awake = result(results, "startup", corner)
    assert found["idd_ua"] == pytest.approx(awake["idd_ua"], rel=0.01), (found, awake)
    assert found["idac_ua"] == pytest.approx(awake["idac_ua"], rel=0.001), (found, awake)


# METERS
# The benches read the start-up device and the sensing sink through copies, which must keep the
# cell's sizes.

def sizes(text, name):
    found = re.search(rf"(?im)^{name}\s+(?:\S+\s+){{4}}(sg13_hv_[np]mos)\s+(w=\S+)\s+(l=\S+)\s+(ng=\S+)", text)
    if not found:
        raise AssertionError(f"no device {name}")
    return found.groups()


@pytest.mark.parametrize("bench", list(BENCHES))
def test_meters_copy_the_cell(bench):
    cell = (ROOT / "cells" / "bias.sp").read_text()
    text = BENCHES[bench].read_text()
    for device in ("xmst", "xmsn"):
        assert sizes(text, f"{device}_copy") == sizes(cell, device)
