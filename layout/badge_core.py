#!/usr/bin/env python3
"""badge_core: S1 (badge_gcn), S2 (badge_gcp) and CTL (badge_ctl), drawn.

    python3 layout/badge_core.py OUTDIR [test]

writes OUTDIR/badge_core.gds (or OUTDIR/badge_test.gds, one nfet, one pfet,
one resistor and one MIM, for checking the device functions alone).

Plan. Devices of one kind and size sit in one row of fingers on a shared
diffusion; every finger is a unit of its schematic device (an m = 24 array of
4/0.5 is 24 fingers of 4/0.5, a w = 40 nf = 4 device is 4 fingers of 10).
Under each row a channel of met2 tracks takes the gates (a met1 stub from each
gate contact), above it a second channel takes sources, drains and the body
tap strip; one track a net. Nets that leave a channel go up or down on a met3
bus, one vertical line a net, left of the rows; ports are labelled on their
bus. Matching is in the finger order of each row (see the rows below): pairs
and diodes ABBA with dummies at the ends, each mirror's copies interleaved
with their master, p and m sides mirror images of each other about the row's
centre. A dummy has gate, source and drain on one net, and LVS drops it.
"""
import os
import re
import sys

import gdstk

# ---- SKY130 layers (sky130A.lyp / .map) --------------------------------------
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, LVTN, RPM, POLYRES, CAPM = (93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (66, 13), (89, 44)
MET3TXT = (70, 5)

# ---- rules used (um; sky130 periphery rules, checked by both decks) -----------
SD = 0.36          # source/drain width between gates: licon 0.17 + 2 x 0.095 to poly (>= 0.055)
# met2 track and met3 bus widths: supplies, and the nets that carry a stage's
# whole current (level shifts 0.75 mA, tails up to 0.5 mA), wider
TRACK_W = {'vdd': 0.8, 'vss': 0.8, 'ls1': 0.6, 'ls2': 0.6, 'tail1': 0.6, 'tail2': 0.6}
BUS_W = {'vdd': 2.0, 'vss': 2.0, 'ls1': 1.2, 'ls2': 1.2, 'tail1': 1.0, 'tail2': 1.0}
LC = 0.17          # licon and mcon size
GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


class Drawing:
    """One flat cell and the wiring bookkeeping: channel tracks and buses."""

    def __init__(self, name):
        self.lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)
        self.tracks = []        # (net, y, x_left, x_right, width)
        self.x0 = 0.0           # left edge of the rows (right of the buses)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, xc, yc, size):
        self.rect(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    # ---- contacts ---------------------------------------------------------
    def contact_column(self, xc, y0, y1, licon=True):
        """licon (optional), li, mcon and met1 over [y0, y1], one column at xc;
        returns the met1 column's bottom and top."""
        n = int((y1 - y0 - LC) / 0.34 + 1e-6) + 1
        off = (y1 - y0 - LC - (n - 1) * 0.34) / 2
        if licon:
            for i in range(n):
                self.square(LICON, xc, y0 + off + LC / 2 + i * 0.34, LC)
        m = int((y1 - y0 - LC) / 0.36 + 1e-6) + 1
        moff = (y1 - y0 - LC - (m - 1) * 0.36) / 2
        for i in range(m):
            self.square(MCON, xc, y0 + moff + LC / 2 + i * 0.36, LC)
        lo = y0 + min(off, moff)
        hi = y1 - min(off, moff)
        self.rect(LI, xc - 0.085, lo - 0.08, xc + 0.085, hi + 0.08)
        return lo - 0.06, hi + 0.06

    # ---- MOS finger row ---------------------------------------------------
    def mos_row(self, yb, segments, devices, xc=None):
        """A row of fingers with its diffusion at y = yb.

        segments: list of (model, w, l, tokens); each token names a device of
        `devices` (name -> (drain, gate, source)) or is 'DUM' (a dummy on the
        net of the diffusion beside it). Consecutive fingers share a source or
        drain; where they can't, the diffusion is broken. Returns the
        terminals [(x, net, 'down'|'up', y_from)] and the row's top."""
        pmos = segments[0][0].startswith('pfet')
        body = 'vdd' if pmos else 'vss'
        # lay out fingers: list of segments of (sd nets, gate nets, model, w, l)
        diffs = []
        for model, w, l, tokens in segments:
            diffs.extend(self._chain(model, w, l, tokens, devices))
        widths = [self._diff_len(d) for d in diffs]
        total = sum(widths) + 1.0 * (len(diffs) - 1)
        x = (xc - total / 2) if xc is not None else self.x0
        terms = []
        wmax = max(d[3] for d in diffs)
        xmin, xmax = x, x + total
        for (sds, gates, model, w, l), dl in zip(diffs, widths):
            pitch = l + SD
            self.rect(DIFF, x, yb, x + dl, yb + w)
            for i, net in enumerate(sds):
                sx = x + SD / 2 + i * pitch
                lo, hi = self.contact_column(sx, yb + 0.06, yb + w - 0.06)
                terms.append((sx, net, 'up', lo))
            for i, net in enumerate(gates):
                gx = x + SD + l / 2 + i * pitch
                self.rect(POLY, gx - l / 2, yb - 0.22, gx + l / 2, yb + w + 0.13)
                pw = max(l, 0.27)
                self.rect(POLY, gx - pw / 2, yb - 0.55, gx + pw / 2, yb - 0.22)
                self.square(LICON, gx, yb - 0.385, LC)
                self.square(MCON, gx, yb - 0.385, LC)
                self.rect(LI, gx - 0.085, yb - 0.555, gx + 0.085, yb - 0.215)
                terms.append((gx, net, 'down', yb - 0.24))
            if 'lvt' in model:
                self.rect(LVTN, x - 0.18, yb - 0.18, x + dl + 0.18, yb + w + 0.18)
            x += dl + 1.0
        # gate contacts' npc, one strip a row
        self.rect(NPC, xmin, yb - 0.57, xmax, yb - 0.20)
        # body tap strip above the row, tied at both ends
        ty0 = yb + wmax + 0.30
        ty1 = ty0 + 0.41
        tx0, tx1 = xmin - 0.9, xmax + 0.9
        self.rect(TAP, tx0, ty0, tx1, ty1)
        n = int((tx1 - tx0 - 0.4) / 0.68) + 1
        for i in range(n):
            self.square(LICON, tx0 + 0.2 + LC / 2 + i * 0.68, (ty0 + ty1) / 2, LC)
        self.rect(LI, tx0 + 0.12, (ty0 + ty1) / 2 - 0.085, tx0 + 0.2 + LC + (n - 1) * 0.68 + 0.08,
                  (ty0 + ty1) / 2 + 0.085)
        for ex in (tx0 + 0.2 + LC / 2, tx0 + 0.2 + LC / 2 + (n - 1) * 0.68):
            self.square(MCON, ex, (ty0 + ty1) / 2, LC)
            terms.append((ex, body, 'up', (ty0 + ty1) / 2 - 0.145))
        mid = yb + wmax + 0.15
        bot = yb - 0.2
        if wmax > 12:
            # a second tap strip under the gate contacts: no diffusion lies
            # more than 15 um from a tap (LU.2, LU.3)
            by1 = yb - 0.75
            by0 = by1 - 0.41
            self.rect(TAP, tx0, by0, tx1, by1)
            for i in range(n):
                self.square(LICON, tx0 + 0.2 + LC / 2 + i * 0.68, (by0 + by1) / 2, LC)
            self.rect(LI, tx0 + 0.12, (by0 + by1) / 2 - 0.085, tx0 + 0.2 + LC + (n - 1) * 0.68 + 0.08,
                      (by0 + by1) / 2 + 0.085)
            for ex in (tx0 + 0.2 + LC / 2, tx0 + 0.2 + LC / 2 + (n - 1) * 0.68):
                self.square(MCON, ex, (by0 + by1) / 2, LC)
                terms.append((ex, body, 'down', (by0 + by1) / 2 + 0.145))
            self.rect(PSDM if not pmos else NSDM, tx0 - 0.125, by0 - 0.125, tx1 + 0.125, by1 + 0.125)
            bot = by0 - 0.2
        if pmos:
            self.rect(PSDM, tx0 - 0.125, yb - 0.125, tx1 + 0.125, mid)
            self.rect(NSDM, tx0 - 0.125, mid, tx1 + 0.125, ty1 + 0.125)
            self.rect(NWELL, tx0 - 0.2, bot, tx1 + 0.2, ty1 + 0.2)
        else:
            self.rect(NSDM, tx0 - 0.125, yb - 0.125, tx1 + 0.125, mid)
            self.rect(PSDM, tx0 - 0.125, mid, tx1 + 0.125, ty1 + 0.125)
        return terms, ty1 + 0.2

    @staticmethod
    def _diff_len(d):
        sds, gates, model, w, l = d
        return SD * len(sds) + l * len(gates)

    @staticmethod
    def _chain(model, w, l, tokens, devices):
        """Orders source/drain nets along the fingers; breaks the diffusion
        where two neighbours share no net. A 'DUM' token takes the net of the
        diffusion beside it, on the row's outer side."""
        segs = []
        sds, gates = [], []
        real = [t for t in tokens if t != 'DUM']

        def orient(dev, cur, nxt):
            d, g, s = devices[dev]
            if cur == s:
                return s, d
            if cur == d:
                return d, s
            # new diffusion: start on the net that the next finger can't use
            if nxt is not None:
                nd, ng, ns = devices[nxt]
                if d in (nd, ns) and s not in (nd, ns):
                    return s, d
                if s in (nd, ns) and d not in (nd, ns):
                    return d, s
            return s, d

        lead_dummy = tokens[0] == 'DUM'
        tail_dummy = tokens[-1] == 'DUM'
        for k, dev in enumerate(real):
            cur = sds[-1] if sds else None
            nxt = real[k + 1] if k + 1 < len(real) else None
            a, b = orient(dev, cur, nxt)
            if cur is not None and cur != a:
                segs.append((sds, gates, model, w, l))
                sds, gates = [], []
            if not sds:
                sds.append(a)
            gates.append(devices[dev][1])
            sds.append(b)
        segs.append((sds, gates, model, w, l))
        if lead_dummy:
            s0 = segs[0]
            segs[0] = ([s0[0][0]] + s0[0], [s0[0][0]] + s0[1], model, w, l)
        if tail_dummy:
            s1 = segs[-1]
            segs[-1] = (s1[0] + [s1[0][-1]], s1[1] + [s1[0][-1]], model, w, l)
        return segs

    # ---- res_high_po ------------------------------------------------------
    def resistor(self, xc, y0, w, l, bottom, top):
        """Vertical p+ poly resistor of body w x l, heads of 2.08 um with slot
        contacts (licon 0.19 x 2.0), bottom body edge at y0 + 2.08."""
        yb, yt = y0 + 2.08, y0 + 2.08 + l
        self.rect(POLY, xc - w / 2, y0, xc + w / 2, yt + 2.08)
        self.rect(POLYRES, xc - w / 2, yb, xc + w / 2, yt)
        self.rect(RPM, xc - w / 2 - 0.3, y0 - 0.3, xc + w / 2 + 0.3, yt + 2.38)
        self.rect(PSDM, xc - w / 2 - 0.3, y0 - 0.3, xc + w / 2 + 0.3, yt + 2.38)
        self.rect(NPC, xc - w / 2 - 0.1, y0 - 0.1, xc + w / 2 + 0.1, yt + 2.18)
        nslot = max(1, int((w - 0.16 - 0.19) / 0.70) + 1)
        sx0 = xc - (nslot - 1) * 0.35
        terms = []
        for hy0, hy1, net, side in ((y0 + 0.08, yb, bottom, 'down'), (yt, yt + 2.0, top, 'up')):
            for i in range(nslot):
                self.rect(LICON, sx0 + i * 0.7 - 0.095, hy0, sx0 + i * 0.7 + 0.095, hy1)
            self.rect(LI, xc - w / 2, hy0 - 0.08, xc + w / 2, hy1 + 0.08)
            ncol = max(1, int((w - 0.2 - LC) / 0.36) + 1)
            cx0 = xc - (ncol - 1) * 0.18
            nrow = int((2.0 - LC) / 0.36) + 1
            ry0 = hy0 + (2.0 - LC - (nrow - 1) * 0.36) / 2 + LC / 2
            for i in range(ncol):
                for j in range(nrow):
                    self.square(MCON, cx0 + i * 0.36, ry0 + j * 0.36, LC)
            mw = (ncol - 1) * 0.36 + LC + 0.12
            self.rect(MET1, xc - mw / 2, ry0 - LC / 2 - 0.06, xc + mw / 2,
                      ry0 + (nrow - 1) * 0.36 + LC / 2 + 0.06)
            terms.append((xc, net, side, (hy0 + hy1) / 2))
        return terms

    # ---- MIM (sky130_fd_pr__cap_mim_m3_1) --------------------------------
    def mim(self, x, y, w, l, top, bottom):
        """capm w x l at (x, y) over a met3 plate; the plate reaches down to
        the channel below on a met3 tab, the top plate on a met4 strap."""
        self.rect(CAPM, x, y, x + w, y + l)
        self.rect(MET3, x - 0.3, y - 0.3, x + w + 0.3, y + l + 0.3)
        self.rect(MET4, x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
        nx = int((w - 0.8 - 0.2) / 0.4) + 1
        ny = int((l - 0.8 - 0.2) / 0.4) + 1
        ox = x + (w - (nx - 1) * 0.4) / 2
        oy = y + (l - (ny - 1) * 0.4) / 2
        for i in range(nx):
            for j in range(ny):
                self.square(VIA3, ox + i * 0.4, oy + j * 0.4, 0.2)
        # bottom plate tab (met3) at the left, top strap (met4) at the right
        return [(x + 1.5, bottom, 'down', y - 0.3, 'm3'), (x + w - 1.5, top, 'down', y + 0.5, 'm4')]

    # ---- channels ---------------------------------------------------------
    def channel(self, terms, side, y_edge, order=None):
        """met2 tracks for terminals on one side of a row. side 'down': tracks
        below y_edge, going down; 'up': above. Returns the far edge."""
        nets = []
        for t in terms:
            if t[1] not in nets:
                nets.append(t[1])
        if order:
            nets.sort(key=lambda n: order.index(n) if n in order else len(order))
        ys = {}
        y = y_edge
        sgn = -1 if side == 'down' else 1
        for net in nets:
            tw = TRACK_W.get(net, 0.3)
            y += sgn * (0.35 + tw / 2)
            ys[net] = (y, tw)
            y += sgn * tw / 2
        far = y + sgn * 0.35
        for t in terms:
            x, net, _, y_from = t[:4]
            kind = t[4] if len(t) > 4 else 'm1'
            yt, tw = ys[net]
            if kind == 'm1':
                self.rect(MET1, x - 0.13, y_from, x + 0.13, yt + sgn * 0.16)
                self.square(VIA1, x, yt, 0.15)
            elif kind == 'm3':
                self.rect(MET3, x - 1.0, y_from + 0.1, x + 1.0, yt - 0.3)
                for dx in (-0.6, 0.0, 0.6):
                    self.square(VIA2, x + dx, yt, 0.2)
            elif kind == 'm4':
                self.rect(MET4, x - 0.5, y_from, x + 0.5, yt - 0.9)
                self.rect(MET3, x - 0.5, yt - 0.9, x + 0.5, yt + 0.3)
                self.square(VIA3, x, yt - 0.6, 0.2)
                self.square(VIA2, x, yt, 0.2)
        for net, (yt, tw) in ys.items():
            xs = [t[0] for t in terms if t[1] == net]
            pad = 1.1 if any(len(t) > 4 for t in terms if t[1] == net) else 0.2
            self.tracks.append([net, yt, min(xs) - pad, max(xs) + pad, tw])
        return far

    @staticmethod
    def channel_height(nets):
        return sum(0.35 + TRACK_W.get(n, 0.3) for n in set(nets)) + 0.35

    def stack(self, y, kind, *args, order=None):
        """Places a row of `kind` ('mos', 'res' or 'mim') with its channels
        above y; returns the top of its upper channel."""
        if kind == 'mos':
            segments, devices = args[0], args[1]
            gnets = set()
            for model, w, l, tokens in segments:
                for sds, gates, *_ in self._chain(model, w, l, tokens, devices):
                    gnets |= set(gates)
            wide = max(sg[1] for sg in segments) > 12
            if wide:
                gnets.add('vdd' if segments[0][0].startswith('pfet') else 'vss')
            edge = 1.36 if wide else 0.24      # gate channel top below yb
            yb = y + self.channel_height(gnets) + edge
            terms, top = self.mos_row(yb, segments, devices, xc=args[2] if len(args) > 2 else None)
            self.channel([t for t in terms if t[2] == 'down'], 'down', yb - edge, order)
            return self.channel([t for t in terms if t[2] == 'up'], 'up', top, order)
        if kind == 'res':
            items, x = args[0], args[1]
            y0 = y + self.channel_height([it[3] for it in items]) + 0.2
            terms, top = [], y0
            for w, l, top_net, bottom_net in items:
                terms += self.resistor(x + w / 2, y0, w, l, bottom_net, top_net)
                top = max(top, y0 + l + 4.16 + 0.3)
                x += w + 1.6
            self.channel([t for t in terms if t[2] == 'down'], 'down', y0 - 0.3, order)
            return self.channel([t for t in terms if t[2] == 'up'], 'up', top, order)
        if kind == 'mim':
            items, x = args[0], args[1]
            nets = set(n for it in items for n in it[:2])
            yc = y + self.channel_height(nets) + 0.3 + 1.2
            terms = []
            top = yc
            for top_net, bottom_net, w, l in items:
                terms += self.mim(x, yc, w, l, top_net, bottom_net)
                x += w + 3.0
                top = max(top, yc + l + 0.3)
            self.channel(terms, 'down', yc - 0.3 - 1.2, order)
            return top
        raise ValueError(kind)

    def buses(self, ports, order):
        """One met3 line a net left of the rows, for every net on two tracks
        or more and every port; tracks reach left to their net's line."""
        count = {}
        for net, *_ in self.tracks:
            count[net] = count.get(net, 0) + 1
        nets = [n for n in order if count.get(n, 0) > 1 or n in ports]
        nets += sorted(n for n in count if n not in nets and count[n] > 1)
        x = self.x0 - 1.0
        where = {}
        for net in reversed(nets):
            bw = BUS_W.get(net, 0.4)
            x -= bw / 2
            where[net] = (x, bw)
            x -= bw / 2 + 0.4
        for tr in self.tracks:
            net, y, xl, xr, tw = tr
            if net in where:
                bx, bw = where[net]
                tr[2] = bx - bw / 2
        for net, (bx, bw) in where.items():
            ys = [tr[1] for tr in self.tracks if tr[0] == net]
            self.rect(MET3, bx - bw / 2, min(ys) - 0.5, bx + bw / 2, max(ys) + 0.5)
            for y in ys:
                for k in range(int(bw / 0.6) or 1):
                    self.square(VIA2, bx - (int(bw / 0.6) - 1) * 0.3 + k * 0.6 if bw > 0.6 else bx, y, 0.2)
            if net in ports:
                self.cell.add(gdstk.Label(net, (snap(bx), snap((min(ys) + max(ys)) / 2)),
                                          layer=MET3TXT[0], texttype=MET3TXT[1]))
        for net, y, xl, xr, tw in self.tracks:
            self.rect(MET2, xl, y - tw / 2, xr, y + tw / 2)
        return where

    def write(self, path):
        self.lib.write_gds(path)


# ---- badge_core ---------------------------------------------------------------
# Every device of the three schematics, flat, on badge_core's nets:
# name: (model, finger w, l, fingers, drain, gate, source). Bodies: NMOS vss,
# PMOS vdd. Fingers = m x nf of the schematic.
NF, NL, PF, PL = 'nfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8', 'pfet_01v8_lvt'
DEVICES = {
    # S1 (badge_gcn): inp = gp, inm = gm, outp/outm = o1p/o1m, gnf = ibc
    's1.M1': (NL, 10, 0.5, 4, 'o1m', 'gp', 'tail1'),
    's1.M2': (NL, 10, 0.5, 4, 'o1p', 'gm', 'tail1'),
    's1.Mt': (NF, 4, 0.5, 24, 'tail1', 'gnp', 'vss'),
    's1.Msp': (NF, 4, 0.5, 12, 'o1p', 'gnm', 'vss'),
    's1.Msm': (NF, 4, 0.5, 12, 'o1m', 'gnm', 'vss'),
    's1.Mfp': (NF, 2, 1, 5, 'o1p', 'ibc', 'vss'),
    's1.Mfm': (NF, 2, 1, 5, 'o1m', 'ibc', 'vss'),
    's1.Mdp': (PL, 12, 0.35, 8, 'o1p', 'o1p', 'ls1'),
    's1.Mdm': (PL, 12, 0.35, 8, 'o1m', 'o1m', 'ls1'),
    's1.Mcp': (PL, 10, 0.5, 9, 'o1p', 'gps', 'ls1'),
    's1.Mcm': (PL, 10, 0.5, 9, 'o1m', 'gps', 'ls1'),
    's1.Mps': (PL, 10, 0.5, 3, 'gps', 'gps', 'ls1'),
    's1.Mfc': (NF, 4, 0.5, 4, 'gps', 'gnp', 'vss'),
    's1.Mfd': (NF, 4, 0.5, 4, 'ls1', 'gnm', 'vss'),
    's1.Mfe': (NF, 2, 1, 3, 'ls1', 'ibc', 'vss'),
    # S2 (badge_gcp): inp/inm = o1p/o1m, outp/outm = o2p/o2m
    's2.M1': (PL, 10, 0.35, 8, 'o2m', 'o1p', 'tail2'),
    's2.M2': (PL, 10, 0.35, 8, 'o2p', 'o1m', 'tail2'),
    's2.Mt': (PF, 20, 0.5, 18, 'tail2', 'gpt', 'vdd'),
    's2.Msp': (PF, 20, 0.5, 9, 'o2p', 'gpm', 'vdd'),
    's2.Msm': (PF, 20, 0.5, 9, 'o2m', 'gpm', 'vdd'),
    's2.Mfp': (PF, 4, 1, 9, 'o2p', 'gpf', 'vdd'),
    's2.Mfm': (PF, 4, 1, 9, 'o2m', 'gpf', 'vdd'),
    's2.Mdp': (NL, 8, 0.15, 1, 'o2p', 'o2p', 'ls2'),
    's2.Mdm': (NL, 8, 0.15, 1, 'o2m', 'o2m', 'ls2'),
    's2.Mcp': (NF, 4, 0.5, 9, 'o2p', 'gns', 'ls2'),
    's2.Mcm': (NF, 4, 0.5, 9, 'o2m', 'gns', 'ls2'),
    's2.Mns': (NF, 4, 0.5, 3, 'gns', 'gns', 'ls2'),
    's2.Mpf': (PF, 20, 0.5, 3, 'gns', 'gpt', 'vdd'),
    's2.Mpg': (PF, 20, 0.5, 3, 'ls2', 'gpm', 'vdd'),
    's2.Mph': (PF, 4, 1, 3, 'ls2', 'gpf', 'vdd'),
    # CTL (badge_ctl)
    'c.Mnr': (NF, 2, 1, 8, 'ibc', 'ibc', 'vss'),
    'c.Mnp': (NF, 2, 1, 8, 'gpf', 'ibc', 'vss'),
    'c.Mpr': (PF, 4, 1, 8, 'gpf', 'gpf', 'vdd'),
    'c.Mtr': (NF, 2, 1, 12, 'itr', 'ibc', 'vss'),
    'c.M1p': (NL, 10, 0.5, 2, 'dp', 'ap', 'sp'),
    'c.M1m': (NL, 10, 0.5, 2, 'dm', 'am', 'sm'),
    'c.Mbp': (PF, 4, 1, 20, 'dp', 'gpf', 'vdd'),
    'c.Mbm': (PF, 4, 1, 20, 'dm', 'gpf', 'vdd'),
    'c.Mfp': (NL, 16, 0.5, 1, 'vdd', 'dp', 'gnm'),
    'c.Mfm': (NL, 16, 0.5, 1, 'vdd', 'dm', 'gnp'),
    'c.Mfbp': (NF, 2, 1, 16, 'gnm', 'ibc', 'vss'),
    'c.Mfbm': (NF, 2, 1, 16, 'gnp', 'ibc', 'vss'),
    'c.M2p': (NF, 4, 0.5, 4, 'sp', 'gnm', 'vss'),
    'c.M2m': (NF, 4, 0.5, 4, 'sm', 'gnp', 'vss'),
    'c.Mfa': (NF, 4, 0.5, 4, 'gpt', 'gnp', 'vss'),
    'c.Mpt': (PF, 20, 0.5, 3, 'gpt', 'gpt', 'vdd'),
    'c.Mfb': (NF, 4, 0.5, 4, 'gpm', 'gnm', 'vss'),
    'c.Mpm': (PF, 20, 0.5, 3, 'gpm', 'gpm', 'vdd'),
}
# res_high_po pieces: name: (w, l, top net, bottom net); a long resistor is
# drawn as the schematic's pieces in series, joined in the channels.
RESISTORS = {
    's1.Rls': (2, 2.1, 'vdd', 'ls1'),
    's2.Rls': (2, 0.75, 'ls2', 'vss'),
    'c.Rdeg': (1, 25.5, 'sm', 'sp'),
}
DIVIDERS = {   # each 40 k of the 2:1 dividers, as (ends, pieces of w x l)
    'c.Rap': ('ctlp', 'ap', 1, [30, 30, 30, 30]),
    'c.Rbp': ('ap', 'v12', 1, [30, 30, 30, 30]),
    'c.Ram': ('ctln', 'am', 1, [30, 30, 30, 30]),
    'c.Rbm': ('am', 'v12', 1, [30, 30, 30, 30]),
}
MIMS = {'c.Ccp': ('dp', 'vss', 14, 14), 'c.Ccm': ('dm', 'vss', 14, 14)}

PORTS = ['vdd', 'vss', 'gp', 'gm', 'o2p', 'o2m', 'ctlp', 'ctln', 'v12', 'ibc', 'itr',
         'o1p', 'o1m', 'gnp', 'gnm']
# bus and track order: p and m nets side by side
ORDER = ['vss', 'vdd', 'ibc', 'itr', 'gpf', 'gnp', 'gnm', 'gpt', 'gpm', 'gp', 'gm', 'tail1',
         'o1p', 'o1m', 'ls1', 'gps', 'tail2', 'o2p', 'o2m', 'ls2', 'gns', 'ctlp', 'ctln',
         'ap', 'am', 'v12', 'sp', 'sm', 'dp', 'dm']


def mirror(left, centre=''):
    """Left half, centre, then the left half mirrored: every device whose
    fingers are split evenly over the halves has its centroid at the row's
    centre (common centroid); a centre holds the odd fingers."""
    return left + centre + left[::-1]


def fingers(spec, names):
    """'AA BB' -> device names, one a finger; '.' is a dummy."""
    return [('DUM' if c == '.' else names[c]) for c in spec.replace(' ', '')]


def core(out):
    d = Drawing('badge_core')
    devs = {k: v[4:] for k, v in DEVICES.items()}
    placed = {}
    xc = 60.0           # rows are centred on x = xc

    def row(y, *segs):
        for model, w, l, toks in segs:
            for t in toks:
                if t != 'DUM':
                    assert DEVICES[t][:3] == (model, w, l), t
                    placed[t] = placed.get(t, 0) + 1
        return d.stack(y, 'mos', list(segs), devs, xc, order=ORDER)

    def seg(names, left, centre=''):
        toks = fingers(mirror(left.replace(' ', ''), centre), names)
        m = DEVICES[next(t for t in toks if t != 'DUM')]
        return (m[0], m[1], m[2], toks)

    y = 0.0
    # MIMs: CTL's loop capacitors, dp and dm side by side
    y = d.stack(y, 'mim', [MIMS['c.Ccp'], MIMS['c.Ccm']], xc - 15.5, order=ORDER)
    # resistors: the dividers' pieces interleaved a b c d d c b a ...
    # (common centroid), Rdeg at the centre, the level shifts at the ends
    pieces = {}
    for name, (n0, n1, w, ls) in DIVIDERS.items():
        nets = [n0] + ['%s_%d' % (name[2:], i + 1) for i in range(len(ls) - 1)] + [n1]
        pieces[name] = [(w, l, nets[i + 1], nets[i]) if i % 2 == 0 else (w, l, nets[i], nets[i + 1])
                        for i, l in enumerate(ls)]
    seq = []
    for k in range(len(pieces['c.Rap'])):
        group = ['c.Rap', 'c.Rbp', 'c.Ram', 'c.Rbm']
        seq += [pieces[n][k] for n in (group if k % 2 == 0 else group[::-1])]
    half = len(seq) // 2
    items = [RESISTORS['s1.Rls']] + seq[:half] + [RESISTORS['c.Rdeg']] + seq[half:] + [RESISTORS['s2.Rls']]
    width = sum(it[0] + 1.6 for it in items)
    y = d.stack(y, 'res', items, xc - width / 2, order=ORDER)

    # NMOS 4/0.5 on vss: S1's tail T, sinks P/M, level-shift feeds C/D; CTL's
    # masters M2p/M2m (A/B) at the centre, its PMOS-master feeds F/G
    n = dict(T='s1.Mt', P='s1.Msp', M='s1.Msm', C='s1.Mfc', D='s1.Mfd', A='c.M2p', B='c.M2m',
             F='c.Mfa', G='c.Mfb')
    y = row(y, seg(n, '. TT PP TT MM CC TT PP FF MM DD TT PP GG MM TT BB TT AA'))
    # NMOS 2/1 on ibc: CTL's diode R, feeds N (gpf), Q (itr), U/V (follower
    # bias), S1's floors P/M and level-shift floor E
    n = dict(R='c.Mnr', N='c.Mnp', Q='c.Mtr', U='c.Mfbp', V='c.Mfbm', P='s1.Mfp', M='s1.Mfm',
             E='s1.Mfe')
    y = row(y, seg(n, '. UU VV RR QQ UU NN VV Q P M', 'E'))
    y = row(y, seg(n, '. UU VV RR QQ UU NN VV Q P M', 'PEEM'))
    # NMOS lvt: S1's pair ABBA (A = M1 on gp); CTL's followers M1p/M1m
    # cross-coupled; CTL's level-shifting followers Mfp/Mfm; S2's diodes
    y = row(y, seg(dict(A='s1.M1', B='s1.M2'), '. AABB'),
            seg(dict(P='c.M1p', M='c.M1m'), '. PM'),
            seg(dict(P='c.Mfp', M='c.Mfm'), '', 'PM'))
    # NMOS on ls2: S2's steering sinks P/M around their master S, its diodes
    y = row(y, seg(dict(P='s2.Mcp', M='s2.Mcm', S='s2.Mns'), '. PP MM S PP MM', 'PSM'),
            seg(dict(P='s2.Mdp', M='s2.Mdm'), '.', 'PM'))
    y += 1.0
    # PMOS lvt on ls1: S1's diodes ABBA, its steering sources around their master
    y = row(y, seg(dict(A='s1.Mdp', B='s1.Mdm'), '. AABBBBAA'),
            seg(dict(P='s1.Mcp', M='s1.Mcm', S='s1.Mps'), '. PP MM S PP MM', 'PSM'))
    # PMOS lvt on tail2: S2's pair ABBA (A = M1 on o1p)
    y = row(y, seg(dict(A='s2.M1', B='s2.M2'), '. AABBBBAA'))
    # PMOS 20/0.5 on vdd: S2's tail T, sources P/M, feeds F (gpt) and G
    # (gpm) beside CTL's masters A (gpt) and B (gpm)
    n = dict(T='s2.Mt', P='s2.Msp', M='s2.Msm', F='s2.Mpf', G='s2.Mpg', A='c.Mpt', B='c.Mpm')
    y = row(y, seg(n, '. TT PP TT MM A TT PP F TT MM G T B', 'PFABGM'))
    # PMOS 4/1 on gpf: CTL's diode R, Ib sources U/V (dp, dm); S2's floors P/M
    # and level-shift floor H
    n = dict(R='c.Mpr', U='c.Mbp', V='c.Mbm', P='s2.Mfp', M='s2.Mfm', H='s2.Mph')
    y = row(y, seg(n, '. UU VV R UU VV R U V'))
    y = row(y, seg(n, '. UU PP VV MM R UU PP VV MM R U V H', 'PHM'))

    bad = {k: (placed.get(k, 0), v[3]) for k, v in DEVICES.items() if placed.get(k, 0) != v[3]}
    if bad:
        raise SystemExit('finger counts (drawn, schematic): %s' % bad)
    d.x0 = min(t[2] for t in d.tracks) - 0.5
    d.buses(PORTS, ORDER)
    d.write(os.path.join(out, 'badge_core.gds'))


# ---- test cell: one of each device -----------------------------------------
def test_cell(out):
    d = Drawing('badge_test')
    d.x0 = 10.0
    devs = {'MN': ('d1', 'g1', 'vss'), 'MP': ('d2', 'g2', 'vdd')}
    y = d.stack(0.0, 'mos', [('nfet_01v8', 4, 0.5, ['DUM', 'MN', 'MN', 'DUM'])], devs)
    y = d.stack(y + 1.0, 'mos', [('pfet_01v8_lvt', 4, 0.35, ['DUM', 'MP', 'DUM'])], devs)
    y = d.stack(y, 'res', [(1.0, 10.0, 'r2', 'r1')], d.x0)
    y = d.stack(y, 'mim', [('c1', 'vss', 14.0, 14.0)], d.x0)
    nets = ['vdd', 'vss', 'd1', 'g1', 'd2', 'g2', 'r1', 'r2', 'c1']
    d.buses(nets, nets)
    d.write(os.path.join(out, 'badge_test.gds'))


if __name__ == '__main__':
    out = sys.argv[1] if len(sys.argv) > 1 else 'build/layout'
    os.makedirs(out, exist_ok=True)
    if len(sys.argv) > 2 and sys.argv[2] == 'test':
        test_cell(out)
    else:
        core(out)
