import os
import re
import shutil
import subprocess
from pathlib import Path

from . import common
from .common import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODEL = RTL / "clkgen.sv"
SECONDS = 300

# BENCHES
# Each top module prints its figures as "name = count", and every one of them must be there once.
BENCHES = {
    "clkgen_tb": ([MODEL, RTL / "clkgen_tb.sv"], ("checks", "failures")),
    "clkgen_reset_tb": ([MODEL, RTL / "clkgen_reset_tb.sv"], ("samples", "unknown_outputs")),
}


def tool(name):
    path = shutil.which(name)
    if not path:
        raise MeasureError(f"{name} is not on the path")
    return path


def execute(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{Path(command[0]).name} ran past {SECONDS} s") from None
    (folder / log).write_text(done.stdout + done.stderr)
    return done


def simulate(top, sources, folder):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-I", str(RTL), "-s", top, "-o", str(image), *map(str, sources)]
    compiled = execute(command, folder, f"{top}.compile.log")
    if compiled.returncode != 0 or not image.is_file():
        lines = (compiled.stdout + compiled.stderr).strip().splitlines()
        raise MeasureError(f"{top} does not compile: {'; '.join(lines[:3])}")

    ran = execute([tool("vvp"), "-n", str(image)], folder, f"{top}.log")
    if ran.returncode != 0:
        raise MeasureError(f"{top} stopped with exit {ran.returncode}")
    return ran.stdout


def figures(text, names, top="bench"):
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=", line)
        if not match or match[1] not in names:
            continue
        value = re.fullmatch(rf"{match[1]} = (\d+)", line.strip())
        if not value:
            raise MeasureError(f"{top} printed a garbled line: {line.strip()!r}")
        if match[1] in found:
            raise MeasureError(f"{top} printed {match[1]} twice")
        found[match[1]] = int(value[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{top} ended without {', '.join(missing)}")
    return found


def run_benches(benches, folder):
    folder.mkdir(parents=True, exist_ok=True)
    result = {}
    for top, (sources, names) in benches.items():
        result.update(figures(simulate(top, sources, folder), names, top))
    if result["checks"] <= 0 or result["samples"] <= 0:
        raise MeasureError("a bench made no checks")
    return {"failures": result["failures"], "unknown_outputs": result["unknown_outputs"], "checks": result["checks"]}


def run(argv):
    if argv:
        raise MeasureError(f"no arguments are taken: {' '.join(argv)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    return run_benches(BENCHES, folder)


if __name__ == "__main__":
    raise SystemExit(common.main("measure.logic", run))
