"""Runs the kit's KLayout LVS deck on one drawn cell against its schematic in cells/."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main(cell):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("error: PYTHON_EXE must name a Python with the klayout module")
    # The kit's runner appends to the deck's log in the run folder and reads its verdict from the
    # whole file, so a match left by an earlier run would pass this one. Every run starts empty.
    folder = ROOT / "build" / "klvs" / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # The deck's reader takes kit MOS, MIM and poly resistor devices as M, C and R cards, not as
    # subcircuit calls.
    netlist = folder / f"{cell}.cdl"
    text = (ROOT / "cells" / f"{cell}.sp").read_text()
    text = re.sub(r"(?m)\s+\$.*$", "", text)
    text = re.sub(r"(?im)^x(\S+)(\s.*\ssg13_hv_[np]mos\s)", r"M\1\2", text)
    text = re.sub(r"(?im)^x(\S+)(\s.*\scap_cmim\s)", r"C\1\2", text)
    text = re.sub(r"(?im)^x(\S+)(\s.*\srppd\s)", r"R\1\2", text)
    netlist.write_text(text)

    log = folder / "run_lvs.log"
    with open(log, "w") as out:
        subprocess.run([python, str(pdk / "libs.tech/klayout/tech/lvs/run_lvs.py"),
                        f"--layout={ROOT / 'build' / 'gds' / f'{cell}.gds'}", f"--netlist={netlist}",
                        f"--run_dir={folder}", f"--topcell={cell}"],
                       stdout=out, stderr=subprocess.STDOUT, check=False)
    outcome = [line.split("|")[-2].strip() for line in log.read_text().splitlines() if "| Outcome" in line]
    if not outcome:
        sys.exit(f"error: {log} reports no outcome")
    deck_log = (folder / f"{cell}.log").read_text() if (folder / f"{cell}.log").exists() else ""
    matched = "Congratulations! Netlists match." in deck_log and "Netlists don't match" not in deck_log
    print(f"{cell}: {outcome[0]}")
    return 0 if "PASS" in outcome[0] and matched else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
