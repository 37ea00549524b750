#!/usr/bin/env python3
"""Datasheet curves of the gm/ID tables: ID/W, gm/gds and fT against gm/ID."""
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lookup import Tables  # noqa: E402

OUT = Path(__file__).resolve().parent.parent / "doc" / "img"


def curves(tables, device, vds):
    for length in (0.5, 1, 2, 5, 10):
        table = tables.table(device, length, vds=vds)
        keep = (table["ids"] > 1e-11) & (table["vgs"] > 0.3)
        gmid = table["gm"][keep] / table["ids"][keep]
        yield length, gmid, table["ids"][keep] / tables.width_um, table["gm"][keep] / table["gds"][keep], table["fug"][keep]


def main():
    tables = Tables()
    OUT.mkdir(parents=True, exist_ok=True)
    for device, vds in (("nmos", 0.4), ("pmos", 1.0)):
        figure, axes = plt.subplots(1, 3, figsize=(12, 3.6))
        for length, gmid, density, intrinsic, ft in curves(tables, device, vds):
            axes[0].semilogy(gmid, density, label=f"L = {length:g} um")
            axes[1].semilogy(gmid, intrinsic)
            axes[2].semilogy(gmid, ft)
        for axis, label in zip(axes, ("ID/W (A/um)", "gm/gds", "fT (Hz)")):
            axis.set_xlabel("gm/ID (1/V)")
            axis.set_ylabel(label)
            axis.grid(True, which="both", alpha=0.3)
        axes[0].legend(fontsize=8)
        figure.suptitle(f"sg13_hv_{device}, |VDS| = {vds} V, VSB = 0, tt, 27 C")
        figure.tight_layout()
        figure.savefig(OUT / f"gmid_{device}.png", dpi=80)
        plt.close(figure)


if __name__ == "__main__":
    main()
