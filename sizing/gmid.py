#!/usr/bin/env python3
"""Writes the gm/ID tables that the sizing script reads (generated at build, not committed).

For each corner of the specification (tt 27 C, ss -40 C, ss 125 C, ff -40 C) and
each of the four 1.8 V devices, one ngspice deck sweeps Vgs at |Vds| = 0.6 V on a
device of W = 10 um for a few lengths, and saves ID, gm, gds, Cgg and Vth, Vdsat.
Output: build/gmid/CORNER.csv with columns dev, l, vgs, id, gm, gds, cgg, vth, vdsat.
"""
import csv
import os
import subprocess
import sys
from pathlib import Path

CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ss_hot": ("ss", 125), "ff_cold": ("ff", -40)}
DEVICES = {  # name: (polarity, lengths in um); lvt NMOS has no model under 0.42 um wide / 0.15 um long bins
    "nfet_01v8": (1, [0.15, 0.3, 0.5, 1.0]),
    "nfet_01v8_lvt": (1, [0.15, 0.3, 0.5, 1.0]),
    "pfet_01v8": (-1, [0.15, 0.3, 0.5, 1.0]),
    "pfet_01v8_lvt": (-1, [0.35, 0.5, 1.0]),
}
W = 10.0
VDS = 0.6


def deck(process, temp, out):
    lib = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    lines = [f"* gm/ID sweep {process} {temp} C", f".lib {lib} {process}", f".temp {temp}", ".option savecurrents"]
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for dev, (pol, lengths) in DEVICES.items():
        for k, l in enumerate(lengths):
            tag = f"{dev}_{k}"
            # Each device alone, so one sweep source moves only its gate.
            lines += [f"vg_{tag} g_{tag} 0 0", f"vd_{tag} d_{tag} 0 {pol * VDS}",
                      f"xm_{tag} d_{tag} g_{tag} 0 0 sky130_fd_pr__{dev} w={W} l={l} nf=1 "
                      f"ad={W*0.29} as={W*0.29} pd={2*(W+0.29)} ps={2*(W+0.29)}"]
    for dev, (pol, lengths) in DEVICES.items():
        for k, l in enumerate(lengths):
            tag = f"{dev}_{k}"
            m = f"@m.xm_{tag}.msky130_fd_pr__{dev}"
            stop = pol * 1.5
            ctl += [f"save {m}[id] {m}[gm] {m}[gds] {m}[cgg] {m}[vth] {m}[vdsat]",
                    f"dc vg_{tag} 0 {stop} {pol * 0.01}",
                    f"wrdata {out}.{tag}.txt {m}[id] {m}[gm] {m}[gds] {m}[cgg] {m}[vth] {m}[vdsat]",
                    "destroy all"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def main(folder="build/gmid"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    init.write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    for corner, (process, temp) in CORNERS.items():
        path = folder / f"{corner}.sp"
        path.write_text(deck(process, temp, corner))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve())))
        if done.returncode != 0 or "rror" in done.stdout + done.stderr and "no error" not in done.stdout.lower():
            errs = [line for line in (done.stdout + done.stderr).split("\n") if "rror" in line]
            if done.returncode != 0 or errs:
                sys.exit(f"gmid: ngspice failed at {corner}: {errs[:3] or done.returncode}")
        rows = []
        for dev, (pol, lengths) in DEVICES.items():
            for k, l in enumerate(lengths):
                data = (folder / f"{corner}.{dev}_{k}.txt").read_text().split("\n")
                names = data[0].split()
                for line in data[1:]:
                    if not line.strip():
                        continue
                    v = dict(zip(names, map(float, line.split())))
                    vals = [v[n] for n in names[1:]]  # id gm gds cgg vth vdsat, after the sweep column
                    rows.append([dev, l, abs(v[names[0]])] + [abs(x) for x in vals])
        if not rows:
            sys.exit(f"gmid: no data at {corner}")
        with open(folder / f"{corner}.csv", "w", newline="") as stream:
            table = csv.writer(stream)
            table.writerow(["dev", "l", "vgs", "id", "gm", "gds", "cgg", "vth", "vdsat"])
            table.writerows(rows)
        print(f"gmid: {corner}: {len(rows)} points")


if __name__ == "__main__":
    main(*sys.argv[1:])
