"""Lookup of the gm/ID tables written by gmid/sweep.py."""
import sys
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent.parent / "build" / "gmid" / "tables.npz"


class Tables:
    def __init__(self, path=TABLES):
        if not Path(path).exists():
            raise FileNotFoundError(f"{path} is missing: run 'make gmid'")
        self.data = np.load(path)
        self.columns = list(self.data["columns"])
        self.width_um = float(self.data["width_um"])

    def table(self, device, length, vds=1.0, vsb=0.0, corner="tt", temp=27):
        key = f"{device}_{corner}_T{temp}_L{length:g}_vds{vds:g}_vsb{vsb:g}"
        if key not in self.data:
            raise KeyError(f"no table {key}")
        table = self.data[key]
        return {name: table[:, index] for index, name in enumerate(self.columns)}

    def at_gmid(self, device, length, gmid, vds=1.0, vsb=0.0, corner="tt", temp=27):
        """Every quantity at one gm/ID, per um of width for currents and capacitances."""
        table = self.table(device, length, vds, vsb, corner, temp)
        ratio = table["gm"] / np.maximum(table["ids"], 1e-30)
        keep = (table["ids"] > 1e-12) & (table["vgs"] > 0.2)
        ratio, rows = ratio[keep], {name: values[keep] for name, values in table.items()}
        order = np.argsort(ratio)
        if not ratio.min() <= gmid <= ratio.max():
            raise ValueError(f"gm/ID {gmid} outside {ratio.min():.1f} to {ratio.max():.1f} for {device} L={length}")
        point = {name: float(np.interp(gmid, ratio[order], values[order])) for name, values in rows.items()}
        point["id_w"] = point["ids"] / self.width_um
        point["gm_gds"] = point["gm"] / point["gds"]
        point["cgg_w"] = point["cgg"] / self.width_um
        point["gmid"] = gmid
        return point


def main():
    device, length, gmid = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
    vds = float(sys.argv[4]) if len(sys.argv) > 4 else 1.0
    vsb = float(sys.argv[5]) if len(sys.argv) > 5 else 0.0
    corner = sys.argv[6] if len(sys.argv) > 6 else "tt"
    point = Tables().at_gmid(device, length, gmid, vds, vsb, corner)
    for name in ("vgs", "id_w", "gm_gds", "fug", "vdss", "vth", "cgg_w"):
        print(f"{name:8s} {point[name]:.4g}")


if __name__ == "__main__":
    main()
