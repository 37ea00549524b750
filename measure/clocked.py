import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import common, response, settle, startup, wake
from .common import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("ota", "cmfb", "bias", "trimdac", "clkgen", "tgate")
POSTS = {"response": response.run, "settle": settle.run, "startup": startup.run, "wake": wake.run}
MINUTES = 90

# SOLVER SETTINGS
# A stalled run ("timestep too small") is repeated with the next setting, each attempt a complete
# run with its log kept. The decks' breakpoints (benches/breakpoints.inc) let the first setting run
# at every corner; the rest are the fallback, and the attempts are printed, so a fallback shows.
# The settling bench resolves 32 uV, so it starts at reltol 1e-4.
FINE = ("method=trap reltol=1e-4", "method=gear reltol=1e-4", "method=trap reltol=3e-5", "method=gear reltol=3e-5")
QUICK = ("method=trap reltol=1e-3", "method=gear reltol=1e-4", "method=trap reltol=1e-4")
SETTINGS = {"response": QUICK, "startup": QUICK, "settle": FINE, "step": QUICK, "wake": QUICK}
DATA = {"response": "response.dat", "startup": "startup.dat", "settle": "settle.dat", "step": "step.dat",
        "wake": "wake.dat"}
SUPPLY = {"response": ("idd_ua",), "wake": ("idd_pd_ua",)}
PERIOD = 1e-6  # s, the bench clock
USAGE = {"points": "Transient timepoints", "iterations": "Transient iterations"}
STALL = re.compile(r"timestep too small", re.IGNORECASE)
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b(?!: incomplete or empty netlist)|simulation\(s\) aborted|"
                    r"no such (command|vector)|undefined parameter|unable to open|can't evaluate|"
                    r"too (few|many) parameters")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def defines(text, cell):
    return bool(re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", text))


def deck_text(bench, header, netlist, setting=None):
    """The bench's own deck behind the kit's header, with the cells that the netlist lacks, and the
    solver setting if one is given."""
    source = ROOT / "benches" / f"{bench}.sp"
    lines = source.read_text().split("\n")[1:]
    body = []
    for line in lines:
        if re.match(r"(?i)^\.param\s+vdd\s*=", line):
            continue
        include = re.match(r"(?i)^\.include\s+(\S+)", line)
        if include:
            line = f'.include "{(source.parent / include[1].strip(chr(34))).resolve()}"'
        body.append(line)
    if not re.search(r"(?im)^\.param\s+vdd\s*=", Path(header).read_text()):
        raise MeasureError(f"{header} sets no vdd")
    cells = Path(netlist).read_text()
    own = [f'.include "{ROOT / "cells" / f"{cell}.sp"}"' for cell in CELLS if not defines(cells, cell)]
    title = f"* vasbq {bench} bench, solver {setting}" if setting else f"* vasbq {bench} bench"
    head = [title, f'.include "{header}"', f'.include "{netlist}"', *own]
    text = "\n".join(head + body)
    if not setting:
        return text
    # The deck's own option line comes first and this one overrides it, since the last value wins.
    return text.replace("\n.control", f"\n.option {setting}\n.control", 1)


def attempt(bench, folder, header, netlist, setting, index):
    deck = folder / f"{bench}_{index}.sp"
    deck.write_text(deck_text(bench, header, netlist, setting))
    log = folder / f"{bench}_{index}.log"
    # The last attempt's record goes first, so that a run that writes none can't pass on it.
    (folder / DATA[bench]).unlink(missing_ok=True)
    started = time.monotonic()
    with open(log, "w") as stream:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                             timeout=60 * MINUTES)
    text = log.read_text(errors="replace") + f"\nwall_seconds = {time.monotonic() - started:.3f}\n"
    if STALL.search(text):
        return None, text
    found = ERRORS.search(text)
    if found or run.returncode not in (0, 1):
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0] if found else f"exit {run.returncode}"
        raise MeasureError(f"ngspice ({setting}): {line.strip()}")
    return setting, text


def stop_time(bench):
    """The transient's stop time in the bench's deck, in s."""
    found = re.findall(rf"(?im)^\s*tran\s+\S+\s+({NUMBER})u\b", (ROOT / "benches" / f"{bench}.sp").read_text())
    if len(found) != 1:
        raise MeasureError(f"benches/{bench}.sp has {len(found)} tran lines with a stop time in us")
    return float(found[0]) * 1e-6


def record_end(path):
    """Time of the last row of a data file written by wrdata, in s."""
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    try:
        return float(rows[-1][0])
    except (IndexError, ValueError):
        raise MeasureError(f"{path.name} ends in a row that is not a time: {rows[-1:]!r}") from None


def cost(text, stop):
    """Time points a clock, Newton iterations a point and seconds a clock, from rusage and the wall time."""
    counts = {}
    for key, label in USAGE.items():
        found = re.findall(rf"(?m)^\s*{label}\s*=\s*(\d+)\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"rusage printed '{label}' {len(found)} times")
        counts[key] = int(found[0])
    if counts["points"] < 1:
        raise MeasureError("rusage counts no transient time point")
    clocks = stop / PERIOD
    return {"points_per_clock": counts["points"] / clocks, "iterations_per_point": counts["iterations"] / counts["points"],
            "seconds_per_clock": printed(text, "wall_seconds") / clocks}


def printed(text, name):
    """A figure that the log prints exactly once, as a finite number."""
    values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
    if len(values) != 1:
        raise MeasureError(f"{name} printed {len(values)} times")
    if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
        raise MeasureError(f"{name} = {values[0]} is not a number")
    return float(values[0])


def simulate(bench, folder):
    """Runs the bench down its list of solver settings, and returns the solver figures and the log."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set: run this bench through signoff")

    for index, setting in enumerate(SETTINGS[bench], 1):
        used, text = attempt(bench, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], setting, index)
        if used:
            break
        print(f"note: the run with {setting} stalled; see {bench}_{index}.log", file=sys.stderr)
    else:
        raise MeasureError(f"every solver setting stalled: {', '.join(SETTINGS[bench])}")

    stop = stop_time(bench)
    end = record_end(folder / DATA[bench])
    if end < stop * (1 - 1e-6):
        raise MeasureError(f"{DATA[bench]} ends at {end * 1e6:.4g} us, before the bench's stop time of {stop * 1e6:.4g} us")
    figures = {"solver_attempts": index}
    figures.update(cost(text, stop))
    return figures, text


def run(argv):
    if len(argv) != 1 or argv[0] not in POSTS:
        raise MeasureError(f"usage: python3 -m measure.clocked {{{','.join(POSTS)}}}")
    bench = argv[0]
    folder = Path(common.run_dir())
    solver, text = simulate(bench, folder)
    figures = POSTS[bench]([])
    figures.update(solver)
    for name in SUPPLY.get(bench, ()):
        current = printed(text, name)
        if current < 0:
            raise MeasureError(f"supply current {name} reads negative, {current:g} uA")
        figures[name] = current
    if bench == "wake":
        figures["ibias_pd_v"] = printed(text, "ibias_pd_v")
    return figures


if __name__ == "__main__":
    raise SystemExit(common.main("measure.clocked", run))
