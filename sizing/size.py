#!/usr/bin/env python3
"""Sizing of BADGE's gain core and output stage from the gm/ID tables (build/gmid, from 'make gmid').

For each device whose current follows x, the chosen W and L (those in
netlist/badge_gcn.spice, badge_gcp.spice, badge_ctl.spice and badge_out.spice) are looked up
at the design current at x = -0.7, 0 and +0.7, at each corner, and the table
prints gm/ID, Vgs and Vdsat there, with the stage gains that follow:
A = gm(pair) / gm(diode). Design currents: I0 = 150 uA, Ib = I0/3, f = 0.15.
The numbers are hand-analysis figures from the tables (|Vds| = 0.6 V, no body
effect); the benches give the circuit's own.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from gmid_table import Table, by_density  # noqa: E402

I0, F = 150e-6, 0.15
IB = I0 / 3
XS = (-0.7, 0.0, 0.7)

# name: (device, L, W total, current as a function of x, role)
DEVICES = {
    "S1 pair (gcn XM1/XM2)": ("nfet_01v8_lvt", 0.5, 40, lambda x: I0 * (1 + x), "pair"),
    "S1 diode (gcn XMdp/XMdm)": ("pfet_01v8_lvt", 0.35, 96, lambda x: I0 * (1 - x + F), "diode"),
    "S1 tail (gcn XMt)": ("nfet_01v8", 0.5, 96, lambda x: 2 * I0 * (1 + x), "source"),
    "S1 steering (gcn XMcp/XMcm)": ("pfet_01v8_lvt", 0.5, 240, lambda x: I0 * (1 + x), "source"),
    "S2 pair (gcp XM1/XM2)": ("pfet_01v8_lvt", 0.35, 80, lambda x: I0 * (1 + x), "pair"),
    "S2 diode (gcp XMdp/XMdm)": ("nfet_01v8_lvt", 0.15, 8, lambda x: I0 * (1 - x + F), "diode"),
    "S2 tail (gcp XMt)": ("pfet_01v8", 0.5, 360, lambda x: 2 * I0 * (1 + x), "source"),
    "S2 steering (gcp XMcp/XMcm)": ("nfet_01v8", 0.5, 36, lambda x: I0 * (1 + x), "source"),
    "CTL M1 (ctl XM1p/XM1m)": ("nfet_01v8_lvt", 0.5, 20, lambda x: IB, "pair"),
    "CTL M2 (ctl XM2p/XM2m)": ("nfet_01v8", 0.5, 16, lambda x: IB * (1 + x), "source"),
    # blocks whose currents do not follow x (badge_out, badge_comp at its tail's share)
    "OUT pair (out XM1/XM2)": ("nfet_01v8_lvt", 0.15, 120, lambda x: 1.05e-3, "fixed"),
    "OUT tail (out XMTP/XMTM)": ("nfet_01v8", 0.3, 516, lambda x: 1.05e-3, "fixed"),
    "OUT load (out XMP1/XMP2)": ("pfet_01v8_lvt", 0.5, 150, lambda x: 1.05e-3, "fixed"),
    "OUT cascode (out XM3/XM4)": ("nfet_01v8_lvt", 0.15, 50, lambda x: 1.05e-3, "fixed"),
}


def main():
    corners = ("tt", "ss_cold", "ss_hot", "ff_cold")
    try:
        tables = {corner: Table(corner) for corner in corners}
    except FileNotFoundError as error:
        sys.exit(f"size.py: {error}")
    for corner in corners:
        table = tables[corner]
        print(f"== {corner}")
        print(f"{'device':32s} {'type':14s} {'W/L':>9s}  " + "  ".join(f"x={x:+.1f}: gm/ID Vgs Vdsat" for x in XS))
        gains = {}
        for name, (dev, l, w, current, role) in DEVICES.items():
            cells = []
            for x in XS:
                point = by_density(table, dev, l, current(x) / w)
                cells.append(f"{point['gm_id']:6.1f} {point['vgs']:.2f} {point['vdsat']:.2f}     ")
                gains.setdefault((name.split()[0], role), {})[x] = point["gm_id"] * current(x)
            print(f"{name:32s} {dev:14s} {w:>4g}/{l:<4g}  " + "  ".join(cells))
        for stage in ("S1", "S2"):
            pair, diode = gains[(stage, "pair")], gains[(stage, "diode")]
            print(f"{stage} gain gm(pair)/gm(diode): " + ", ".join(f"x={x:+.1f}: {pair[x] / diode[x]:.2f}" for x in XS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
