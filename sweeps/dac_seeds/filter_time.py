#!/usr/bin/env python3
"""Cost of a DAC netlist in the clocked filter: the response bench's first 12 us at tt, 27 C."""
import argparse
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CELLS = ("cmfb", "bias", "clkgen", "tgate")
FIGURES = {"points": "Transient timepoints", "iterations": "Transient iterations"}


def deck(dac):
    """The response bench cut to 12 us, with the merged OTA, the given DAC and the other schematics.
    The solver is the clocked benches' first setting."""
    models = KIT / "models"
    lines = ["* filter cost of one DAC netlist", f".lib {models / 'cornerMOSlv.lib'} mos_tt",
             f".lib {models / 'cornerMOShv.lib'} mos_tt", f".lib {models / 'cornerRES.lib'} res_typ",
             f".lib {models / 'cornerCAP.lib'} cap_typ", ".temp 27", ".param vdd=3.3",
             f".include {ROOT / 'build' / 'merged' / 'ota.spice'}", f".include {Path(dac).resolve()}"]
    lines += [f".include {ROOT / 'cells' / f'{cell}.sp'}" for cell in CELLS]
    for line in (ROOT / "benches" / "response.sp").read_text().splitlines()[1:]:
        if line.startswith(".include "):
            line = f".include {(ROOT / 'benches' / line.split()[1]).resolve()}"
        elif line.startswith(".param vdd"):
            continue
        elif line.startswith("tran "):
            line = "tran 5n 12u 0 5n uic"
        elif line == ".control":
            lines.append(".option method=trap reltol=1e-3")
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(dac):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
        (Path(folder) / "deck.sp").write_text(deck(dac))
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, PDK="ihp-sg13g2"), timeout=1800)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = done.stdout + done.stderr
    failed = re.search(r"(?im)^\s*error\b.*|timestep too small.*", log)
    if failed:
        raise RuntimeError(f"{dac}: {failed[0].strip()}")
    figures = {"seconds": seconds}
    for name, text in FIGURES.items():
        found = re.findall(rf"(?m)^{text}\s*=\s*(\d+)", log)
        if not found:
            raise RuntimeError(f"{dac}: no '{text}' in the log")
        figures[name] = float(found[-1])
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlists", nargs="+", help="DAC netlists, each defining trimdac")
    options = parser.parse_args(arguments)
    for dac in options.netlists:
        figures = run(dac)
        print(f"{dac}: {figures['seconds']:.1f} s of user CPU, {figures['points']:.0f} time points, "
              f"{figures['iterations']:.0f} iterations")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"filter_time: error: {error}", file=sys.stderr)
        sys.exit(1)
