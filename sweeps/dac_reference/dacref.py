import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such (command|vector)|unable to (open|find)|singular matrix|unknown model type|can't evaluate",
                    re.IGNORECASE | re.MULTILINE)
SECONDS = 600

OP_FIGURES = ("idac_ua", "idd_ua")
STEP_FIGURES = ("step0_mv", "step_max_mv", "range_min_mv", "offset_pos_mv", "offset_neg_mv")

# The DAC's reference current and the supply current of the bias cell and DAC, with the fold nodes
# held at their operating level
OP_BENCH = """vdd vdd 0 3.3
iref vdd ibias 10u
xbias ibias 0 vbn vbcn vbp vbcp cmref vbn2 vbp2 cmref2 idacb vcm vdd 0 bias
vsense idac idacb 0
xdac 0 0 0 0 0 0 0 foldp foldn idac vbcp vdd 0 trimdac
vfoldp foldp 0 0.4
vfoldn foldn 0 0.4
.control
set num_threads=1
op
let idac_ua = i(vsense) * 1e6
let idd_ua = -i(vdd) * 1e6
print idac_ua idd_ua
.endc
.end
"""


class RunError(RuntimeError):
    pass


def header(seed):
    """Kit models at tt, 27 C: nominal for seed 0, the mismatch libraries with a fixed seed otherwise."""
    suffix = "_mismatch" if seed else ""
    models = KIT / "models"
    return [f".lib {models / 'cornerMOShv.lib'} mos_tt{suffix}",
            f".lib {models / 'cornerMOSlv.lib'} mos_tt{suffix}",
            f".lib {models / 'cornerRES.lib'} res_typ{suffix}",
            f".lib {models / 'cornerCAP.lib'} cap_typ{suffix}",
            f".option seed={seed}" if seed else "* nominal",
            ".temp 27"]


def deck(kind, bias, seed):
    lines = [f"* DAC reference, {kind} run, seed {seed}"] + header(seed)
    if kind == "op":
        lines += [f".include {bias}", f".include {ROOT / 'cells' / 'trimdac.sp'}"]
        return "\n".join(lines) + "\n" + OP_BENCH
    # the drawn OTA, as signoff simulates it, and the DAC bench without its title line
    lines += [f".include {ROOT / 'build' / 'merged' / 'ota.spice'}", f".include {bias}",
              f".include {ROOT / 'cells' / 'trimdac.sp'}"]
    lines += (ROOT / "benches" / "trimdac.sp").read_text().splitlines()[1:]
    return "\n".join(lines) + "\n"


def parse(log, names):
    """Figures printed as 'name = value', each exactly once and finite. Any error line fails."""
    error = next((line.strip() for line in log.splitlines() if ERRORS.search(line)), "")
    if error:
        raise RunError(f"ngspice: {error}")
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise RunError(f"{name} printed {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise RunError(f"{name} = {found[0]} is not a number")
        figures[name] = float(found[0])
    return figures


def run(kind, bias, seed, folder):
    bias = Path(bias).resolve()
    if not bias.is_file():
        raise RunError(f"no bias netlist at {bias}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    name = f"{kind}_seed{seed}"
    (folder / f"{name}.sp").write_text(deck(kind, bias, seed))
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=SECONDS)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode} on {name}.sp")
    return parse(log, OP_FIGURES if kind == "op" else STEP_FIGURES)


def spread(values):
    """Mean, sample standard deviation, lowest and highest of two or more finite values."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise ValueError(f"a spread needs two or more finite values, got {values!r}")
    return statistics.mean(values), statistics.stdev(values), min(values), max(values)


def seeds(text):
    first, _, last = text.partition("-")
    return list(range(int(first), int(last or first) + 1))


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=("op", "steps"))
    parser.add_argument("bias")
    parser.add_argument("folder", type=Path)
    parser.add_argument("seeds", type=seeds, help="a seed or a range such as 1-30; 0 is the nominal circuit")
    options = parser.parse_args(arguments)
    names = OP_FIGURES if options.kind == "op" else STEP_FIGURES
    rows = []
    for seed in options.seeds:
        figures = run(options.kind, options.bias, seed, options.folder)
        print(f"seed {seed} " + " ".join(f"{name} {figures[name]:.6g}" for name in names), flush=True)
        rows.append(figures)
    if len(rows) > 1:
        for name in names:
            mean, deviation, lowest, highest = spread(row[name] for row in rows)
            print(f"{name}: mean {mean:.6g}, sd {deviation:.4g} ({100 * deviation / mean:.3g}%), "
                  f"{lowest:.6g} to {highest:.6g} over {len(rows)} seeds")


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"dacref: {error}", file=sys.stderr)
        sys.exit(1)
