"""Look-ups in the gm/ID tables that sizing/gmid.py writes (build/gmid/CORNER.csv)."""
import csv
from pathlib import Path

import numpy as np


class Table:
    """One corner's sweeps: for a device and length, interpolate by gm/ID (on the weak-inversion side of the peak)."""

    def __init__(self, corner, folder="build/gmid"):
        path = Path(folder, f"{corner}.csv")
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run 'make gmid' first")
        self.data = {}
        with open(path) as stream:
            for row in csv.DictReader(stream):
                key = (row["dev"], float(row["l"]))
                self.data.setdefault(key, []).append([float(row[k]) for k in ("vgs", "id", "gm", "gds", "cgg", "vdsat")])
        self.data = {key: np.array(rows) for key, rows in self.data.items()}
        self.width = 10.0  # um, the swept device

    def at(self, dev, l, gmid):
        """Vgs, ID/W (A/um), gm/gds, Cgg/W (F/um), Vdsat at this gm/ID, on the strong side of the peak."""
        rows = self.data.get((dev, l))
        if rows is None:
            raise KeyError(f"no sweep of {dev} at L = {l} um")
        ratio = rows[:, 2] / np.maximum(rows[:, 1], 1e-30)
        peak = int(np.argmax(ratio))
        part = rows[peak:]
        r = ratio[peak:]
        if not r[-1] <= gmid <= r[0]:
            raise ValueError(f"{dev} L={l}: gm/ID {gmid} is outside {r[-1]:.1f}..{r[0]:.1f}")
        order = np.argsort(r)
        pick = lambda col: float(np.interp(gmid, r[order], part[order, col]))
        return {"vgs": pick(0), "id_w": pick(1) / self.width, "gm_gds": pick(2) / max(pick(3), 1e-30),
                "cgg_w": pick(4) / self.width, "vdsat": pick(5)}


def by_density(table, dev, l, id_w):
    """gm/ID, Vgs and Vdsat of a device at a current density ID/W (A/um)."""
    rows = table.data.get((dev, l))
    if rows is None:
        raise KeyError(f"no sweep of {dev} at L = {l} um")
    density = rows[:, 1] / table.width
    keep = density > 0
    order = np.argsort(density[keep])
    d = density[keep][order]
    part = rows[keep][order]
    if not d[0] <= id_w <= d[-1]:
        raise ValueError(f"{dev} L={l}: ID/W {id_w:.3g} A/um is outside the sweep")
    pick = lambda col: float(np.interp(np.log(id_w), np.log(d), part[:, col]))
    gm = pick(2)
    return {"gm_id": gm / (id_w * table.width), "vgs": pick(0), "vdsat": pick(5)}
