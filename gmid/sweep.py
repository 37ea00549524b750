#!/usr/bin/env python3
"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, swept in ngspice."""
import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

LENGTHS_UM = [0.5, 1, 2, 5, 10]
WIDTH_UM = 10
VGS_STEP = 0.01
BIASES = [(0.4, 0.0), (1.0, 0.0), (0.4, 0.4)]     # (|VDS|, |VSB|) as used in the cells
COLUMNS = ["vgs", "ids", "gm", "gds", "cgg", "cdd", "fug", "vdss", "vth"]

DECK = """gmid sweep {device} L={length}u VDS={vds} VSB={vsb} {corner}
.lib {models}/cornerMOShv.lib mos_{corner}
.temp {temp}
vd d 0 {vd}
vg g 0 0
vb b 0 {vb}
xm d g 0 b sg13_hv_{device} w={width}u l={length}u ng=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @n.xm.nsg13_hv_{device}[ids] @n.xm.nsg13_hv_{device}[gm] @n.xm.nsg13_hv_{device}[gds] @n.xm.nsg13_hv_{device}[cgg] @n.xm.nsg13_hv_{device}[cdd] @n.xm.nsg13_hv_{device}[fug] @n.xm.nsg13_hv_{device}[vdss] @n.xm.nsg13_hv_{device}[vth]
dc vg 0 {vgs_end} {step}
let id_abs = abs(@n.xm.nsg13_hv_{device}[ids])
wrdata {out} id_abs @n.xm.nsg13_hv_{device}[gm] @n.xm.nsg13_hv_{device}[gds] @n.xm.nsg13_hv_{device}[cgg] @n.xm.nsg13_hv_{device}[cdd] @n.xm.nsg13_hv_{device}[fug] @n.xm.nsg13_hv_{device}[vdss] @n.xm.nsg13_hv_{device}[vth]
.endc
.end
"""


def one(job):
    device, length, vds, vsb, corner, temp, folder = job
    sign = -1 if device == "pmos" else 1
    name = f"{device}_{corner}_T{temp}_L{length:g}_vds{vds:g}_vsb{vsb:g}"
    deck = folder / f"{name}.sp"
    out = folder / f"{name}.dat"
    deck.write_text(DECK.format(device=device, length=length, vds=vds, vsb=vsb, corner=corner, temp=temp,
                                models=os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"),
                                vd=sign * vds, vb=-sign * vsb, width=WIDTH_UM, vgs_end=sign * 1.8,
                                step=sign * VGS_STEP, out=out.name))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    if run.returncode or not out.exists():
        raise RuntimeError(f"ngspice failed on {deck}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    data = np.loadtxt(out, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise RuntimeError(f"{out}: unexpected table shape {data.shape}")
    data[:, 0] = np.abs(data[:, 0])
    data[:, 8] = np.abs(data[:, 8])
    return name, data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--temps", default="27")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args()

    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
    shutil.copy(init, folder / ".spiceinit")
    os.environ["PDK"] = "ihp-sg13g2"

    jobs = [(device, length, vds, vsb, corner, int(temp), folder)
            for device in ("nmos", "pmos") for length in LENGTHS_UM for vds, vsb in BIASES
            for corner in args.corners.split(",") for temp in args.temps.split(",")]
    with ThreadPoolExecutor(args.jobs) as pool:
        tables = dict(pool.map(one, jobs))
    np.savez_compressed(folder / "tables.npz", columns=np.array(COLUMNS), width_um=WIDTH_UM, **tables)
    print(f"{len(tables)} tables written to {folder / 'tables.npz'}")


if __name__ == "__main__":
    sys.exit(main())
