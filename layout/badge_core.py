#!/usr/bin/env python3
"""badge_core: S1 (badge_gcn), S2 (badge_gcp) and CTL (badge_ctl), drawn.

    python3 layout/badge_core.py OUTDIR          OUTDIR/badge_core.gds
    python3 layout/badge_core.py OUTDIR test     OUTDIR/badge_test.gds: one nfet,
        one pfet, one resistor, one MIM and two isolated p-wells, for checking
        the device functions alone
    python3 layout/badge_core.py OUTDIR check    the device table below against
        netlist/badge_{core,gcn,gcp,ctl}.spice (LVS is the check that counts)

Plan. Devices of one kind and size sit in one row of fingers on a shared
diffusion; every finger is a unit of its schematic device (an m = 24 array of
4/0.5 is 24 fingers of 4/0.5, a w = 40 nf = 4 device is 4 fingers of 10).
Under each row a channel of met2 tracks takes the gates (a met1 stub from each
gate contact), above it a second channel takes sources, drains and the body
tap strip; one track a net. Nets that leave a channel go up or down on a met3
bus, one vertical line a net, left of the rows; S1's and S2's outputs rise on
lines at the rows' centre instead, to keep their wiring short. Ports are
labelled on their bus. Matching is in the finger order of each row (see the rows below): pairs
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
DNWELL = (64, 18)

# ---- rules used (um; sky130 periphery rules, checked by both decks) -----------
SD = 0.36          # source/drain width between gates: licon 0.17 + 2 x 0.095 to poly (>= 0.055)
# met2 track and met3 bus widths: supplies, and the nets that carry a stage's
# whole current (level shifts 0.75 mA, tails up to 0.5 mA), wider
TRACK_W = {'vdd': 0.8, 'vss': 0.8, 'ls1': 0.6, 'ls2': 0.6, 'tail1': 0.6, 'tail2': 0.6}
SIGNAL = ('o1p', 'o1m', 'o2p', 'o2m')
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
        """A contact or via: its centre on the grid first, so that both edges
        of a 0.17 um cut land on it."""
        xc, yc = snap(xc), snap(yc)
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

    def tap_strip(self, x0, x1, y0, net, side):
        """A tap strip (0.41 um) over [x0, x1] at y0 with licons along it, li,
        and an mcon at each end, where a met1 stub takes it to `net`'s track
        on `side`. Implants and wells are the caller's."""
        y1 = y0 + 0.41
        ym = (y0 + y1) / 2
        self.rect(TAP, x0, y0, x1, y1)
        n = int((x1 - x0 - 0.57) / 0.68) + 1
        pitch = int((x1 - x0 - 0.57) / (n - 1) / GRID) * GRID
        xs = [snap(x0 + 0.285 + i * pitch) for i in range(n - 1)] + [snap(x1 - 0.285)]
        for x in xs:
            self.square(LICON, x, ym, LC)
        self.rect(LI, x0 + 0.12, ym - 0.085, x1 - 0.12, ym + 0.085)
        terms = []
        for x in (xs[0], xs[-1]):
            self.square(MCON, x, ym, LC)
            terms.append((x, net, side, ym - 0.145 if side == 'up' else ym + 0.145))
        return terms

    # ---- MOS finger row ---------------------------------------------------
    def mos_row(self, yb, segments, devices, xc=None, body=None):
        """A row of fingers with its diffusion at y = yb.

        segments: list of (model, w, l, tokens); each token names a device of
        `devices` (name -> (drain, gate, source)) or is 'DUM' (a dummy on the
        net of the diffusion beside it). Consecutive fingers share a source or
        drain; where they can't, the diffusion is broken. Returns the
        terminals [(x, net, 'down'|'up', y_from)] and the row's top."""
        pmos = segments[0][0].startswith('pfet')
        body = body or ('vdd' if pmos else 'vss')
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
        terms += self.tap_strip(tx0, tx1, ty0, body, 'up')
        mid = yb + wmax + 0.15
        bot = yb - 0.2
        if wmax > 12:
            # a second tap strip under the gate contacts: no diffusion lies
            # more than 15 um from a tap (LU.2, LU.3)
            by1 = yb - 0.75
            by0 = by1 - 0.41
            terms += self.tap_strip(tx0, tx1, by0, body, 'down')
            self.rect(PSDM if not pmos else NSDM, tx0 - 0.125, by0 - 0.125, tx1 + 0.125, by1 + 0.125)
            bot = by0 - 0.2
        if pmos:
            self.rect(PSDM, tx0 - 0.125, yb - 0.125, tx1 + 0.125, mid)
            self.rect(NSDM, tx0 - 0.125, mid, tx1 + 0.125, ty1 + 0.125)
            self.rect(NWELL, tx0 - 0.2, bot, tx1 + 0.2, ty1 + 0.2)
        else:
            self.rect(NSDM, tx0 - 0.125, yb - 0.125, tx1 + 0.125, mid)
            self.rect(PSDM, tx0 - 0.125, mid, tx1 + 0.125, ty1 + 0.125)
        self.last_row = (tx0, tx1, yb, ty1)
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

    # ---- NMOS in isolated p-wells ------------------------------------------
    def iso_row(self, yb, pockets, devices):
        """NMOS pockets side by side, each in its own p-well over one deep
        n-well: pockets = [(xc, segments, body net)]. The n-well is a ring
        round the deep n-well with a wall between pockets (0.4 um outside the
        deep n-well, 1.03 um inside it), tied to vdd by an n-tap strip above
        the pockets. Returns the terminals and the top."""
        terms, holes = [], []
        for xc, segments, body in pockets:
            t, top = self.mos_row(yb, segments, devices, xc=xc, body=body)
            terms += t
            tx0, tx1, _, ty1 = self.last_row
            holes.append((tx0 - 0.5, yb - 1.05, tx1 + 0.5, ty1 + 0.5))
        hx0 = min(h[0] for h in holes)
        hx1 = max(h[2] for h in holes)
        hy0, hy1 = holes[0][1], holes[0][3]
        dn = (hx0 - 1.03, hy0 - 1.03, hx1 + 1.03, hy1 + 2.2)
        self.rect(DNWELL, *dn)
        ring = gdstk.rectangle((dn[0] - 0.4, dn[1] - 0.4), (dn[2] + 0.4, dn[3] + 0.4))
        cut = [gdstk.rectangle((snap(h[0]), snap(h[1])), (snap(h[2]), snap(h[3]))) for h in holes]
        for poly in gdstk.boolean(ring, cut, 'not', layer=NWELL[0], datatype=NWELL[1]):
            self.cell.add(poly)
        # n-tap strip in the ring above the pockets, tied to vdd at both ends
        ny0 = hy1 + 0.6
        ny1 = ny0 + 0.41
        self.rect(NSDM, hx0 - 0.125, ny0 - 0.125, hx1 + 0.125, ny1 + 0.125)
        terms += self.tap_strip(hx0, hx1, ny0, 'vdd', 'up')
        return terms, dn[3] + 0.4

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
        return [(x + 1.5, bottom, 'down', y - 0.3, 'm3'), (x + w - 1.8, top, 'down', y + 0.5, 'm4')]

    # ---- channels ---------------------------------------------------------
    def channel(self, terms, side, y_edge, order=None):
        """met2 tracks for terminals on one side of a row. side 'down': tracks
        below y_edge, going down; 'up': above. Returns the far edge."""
        nets = []
        for t in terms:
            if t[1] not in nets:
                nets.append(t[1])
        sgn = -1 if side == 'down' else 1
        offs, height = self.track_plan(nets, order)
        ys = {net: (y_edge + sgn * o, TRACK_W.get(net, 0.3)) for net, o in offs.items()}
        far = y_edge + sgn * height
        for t in terms:
            x, net, _, y_from = t[:4]
            kind = t[4] if len(t) > 4 else 'm1'
            yt, tw = ys[net]
            if kind == 'm1':
                self.rect(MET1, x - 0.13, y_from, x + 0.13, yt + sgn * 0.16)
                self.square(VIA1, x, yt, 0.15)
            elif kind == 'm3':
                # 3.2 um wide: a narrower tab on the plate is a 'huge' metal's
                # notch to the kit's deck (m3.3ab)
                self.rect(MET3, x - 1.6, y_from + 0.1, x + 1.6, yt - 0.3)
                for dx in (-1.2, -0.6, 0.0, 0.6, 1.2):
                    self.square(VIA2, x + dx, yt, 0.2)
            elif kind == 'm4':
                self.rect(MET4, x - 1.6, y_from, x + 1.6, yt - 0.9)
                self.rect(MET3, x - 0.5, yt - 0.9, x + 0.5, yt + 0.3)
                self.square(VIA3, x, yt - 0.6, 0.2)
                self.square(VIA2, x, yt, 0.2)
        for net, (yt, tw) in ys.items():
            xs = [t[0] for t in terms if t[1] == net]
            pad = 1.7 if any(len(t) > 4 for t in terms if t[1] == net) else 0.2
            self.tracks.append([net, yt, min(xs) - pad, max(xs) + pad, tw])
        return far

    @staticmethod
    def track_plan(nets, order=None):
        """Track centres from the channel's edge, one track a net in `order`;
        the high-impedance signal nets keep 1 um from their neighbours (their
        wiring capacitance sets the stage poles). Returns (offsets, height)."""
        nets = sorted(set(nets), key=lambda n: (order or ORDER).index(n)
                      if n in (order or ORDER) else len(order or ORDER))
        offs, y, prev = {}, 0.0, None
        for net in nets:
            tw = TRACK_W.get(net, 0.3)
            gap = 1.0 if (net in SIGNAL or prev in SIGNAL) else 0.35
            y += gap + tw / 2
            offs[net] = y
            y += tw / 2
            prev = net
        return offs, y + (1.0 if prev in SIGNAL else 0.35)

    def channel_height(self, nets, order=None):
        return self.track_plan(nets, order)[1]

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
            yb = y + self.channel_height(gnets, order) + edge
            terms, top = self.mos_row(yb, segments, devices, xc=args[2] if len(args) > 2 else None)
            self.channel([t for t in terms if t[2] == 'down'], 'down', yb - edge, order)
            return self.channel([t for t in terms if t[2] == 'up'], 'up', top, order)
        if kind == 'iso':
            pockets, devices = args[0], args[1]
            gnets = set()
            for xc, segments, body in pockets:
                for model, w, l, tokens in segments:
                    for sds, gates, *_ in self._chain(model, w, l, tokens, devices):
                        gnets |= set(gates)
            mims = args[2] if len(args) > 2 else []
            gnets |= set(n for m in mims for n in m[:2])
            yb = y + self.channel_height(gnets, order) + 2.6
            terms, top = self.iso_row(yb, pockets, devices)
            # MIMs beside the pockets, on the same gate channel: side by side
            # from x, or each at its own x when x is a list
            x = args[3] if len(args) > 3 else 0.0
            xs = list(x) if isinstance(x, (list, tuple)) else None
            for k, (top_net, bottom_net, w, l) in enumerate(mims):
                if xs:
                    x = xs[k]
                terms += self.mim(x, yb - 1.95, w, l, top_net, bottom_net)
                top = max(top, yb - 1.95 + l + 0.3)
                x += w + 3.0
            self.channel([t for t in terms if t[2] == 'down'], 'down', yb - 2.6, order)
            return self.channel([t for t in terms if t[2] == 'up'], 'up', top, order)
        if kind == 'res':
            items, x = args[0], args[1]
            pitch = args[2] if len(args) > 2 else None
            y0 = y + self.channel_height([it[3] for it in items], order) + 0.2
            terms, top = [], y0
            for w, l, top_net, bottom_net, *slot in items:
                step = slot[0] if slot else (pitch or w + 1.6)
                terms += self.resistor(x + step / 2, y0, w, l, bottom_net, top_net)
                top = max(top, y0 + l + 4.16 + 0.3)
                x += step
            self.channel([t for t in terms if t[2] == 'down'], 'down', y0 - 0.3, order)
            return self.channel([t for t in terms if t[2] == 'up'], 'up', top, order)
        if kind == 'mim':
            items, x = args[0], args[1]
            nets = set(n for it in items for n in it[:2])
            yc = y + self.channel_height(nets, order) + 0.3 + 1.2
            terms = []
            top = yc
            for top_net, bottom_net, w, l in items:
                terms += self.mim(x, yc, w, l, top_net, bottom_net)
                x += w + 3.0
                top = max(top, yc + l + 0.3)
            self.channel(terms, 'down', yc - 0.3 - 1.2, order)
            return top
        raise ValueError(kind)

    def buses(self, ports, order, centre=None):
        """One met3 line a net left of the rows, for every net on two tracks
        or more and every port; tracks reach left to their net's line. Nets in
        `centre` (net: x) get their line there instead, among their devices,
        so that their tracks stay short."""
        centre = centre or {}
        count = {}
        for net, *_ in self.tracks:
            count[net] = count.get(net, 0) + 1
        nets = [n for n in order if (count.get(n, 0) > 1 or n in ports) and n not in centre]
        nets += sorted(n for n in count if n not in nets and n not in centre and count[n] > 1)
        x = self.x0 - 1.0
        where = {}
        for net in reversed(nets):
            bw = BUS_W.get(net, 0.4)
            x -= bw / 2
            where[net] = (x, bw)
            x -= bw / 2 + 0.4
        for net, bx in centre.items():
            where[net] = (bx, BUS_W.get(net, 0.4))
        for tr in self.tracks:
            net, y, xl, xr, tw = tr
            if net in where:
                bx, bw = where[net]
                tr[2] = min(xl, bx - bw / 2 - 0.1)
                tr[3] = max(xr, bx + bw / 2 + 0.1)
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
    's1.Mff': (NF, 2, 1, 20, 'tail1', 'ibc', 'vss'),
    's1.Mdp': (PL, 12, 0.35, 8, 'o1p', 'o1p', 'lsd1'),
    's1.Mdm': (PL, 12, 0.35, 8, 'o1m', 'o1m', 'lsd1'),
    's1.Mcp': (PL, 24, 0.6, 12, 'o1p', 'gps', 'ls1'),
    's1.Mcm': (PL, 24, 0.6, 12, 'o1m', 'gps', 'ls1'),
    's1.Mps': (PL, 24, 0.6, 4, 'gpsd', 'gps', 'ls1'),
    's1.Mfc': (NF, 4, 0.5, 4, 'gpsf', 'gnp', 'vss'),
    's1.Mfi': (PF, 20, 0.5, 11, 'ls1', 'gpm', 'vdd'),
    's1.Mfe': (NF, 2, 1, 3, 'ls1', 'ibc', 'vss'),
    # S2 (badge_gcp): inp/inm = o1p/o1m, outp/outm = o2p/o2m
    's2.M1': (PL, 10, 0.35, 8, 'o2m', 'o1p', 'tail2'),
    's2.M2': (PL, 10, 0.35, 8, 'o2p', 'o1m', 'tail2'),
    's2.Mt': (PF, 20, 0.5, 18, 'tail2', 'gptg', 'vdd'),
    's2.Mpt': (PF, 20, 0.5, 3, 'rt', 'gptg', 'vdd'),
    's2.Mrp': (PL, 13.33, 0.35, 1, 'gpt', 'o1p', 'rt'),
    's2.Mrm': (PL, 13.33, 0.35, 1, 'gpt', 'o1m', 'rt'),
    's2.Msp': (PF, 20, 0.5, 9, 'o2p', 'gpm', 'vdd'),
    's2.Msm': (PF, 20, 0.5, 9, 'o2m', 'gpm', 'vdd'),
    's2.Mfp': (PF, 10, 0.5, 3, 'o2p', 'gptg', 'vdd'),
    's2.Mfm': (PF, 10, 0.5, 3, 'o2m', 'gptg', 'vdd'),
    's2.Mft': (PF, 10, 0.5, 2, 'tail2', 'gptg', 'vdd'),
    's2.Mgp': (PF, 10, 0.5, 3, 'o2p', 'gpm', 'vdd'),
    's2.Mgm': (PF, 10, 0.5, 3, 'o2m', 'gpm', 'vdd'),
    's2.Mgt': (PF, 10, 0.5, 2, 'tail2', 'gpm', 'vdd'),
    's2.Mdp': (NL, 5, 0.3, 2, 'o2p', 'o2p', 'ls2'),
    's2.Mdm': (NL, 5, 0.3, 2, 'o2m', 'o2m', 'ls2'),
    's2.Mcp': (NF, 4, 0.5, 9, 'o2p', 'gns', 'ls2'),
    's2.Mcm': (NF, 4, 0.5, 9, 'o2m', 'gns', 'ls2'),
    's2.Mns': (NF, 4, 0.5, 3, 'gnsd', 'gns', 'ls2'),
    's2.Mpf': (PF, 20, 0.5, 3, 'gnsf', 'gptg', 'vdd'),
    's2.Mph': (PF, 4, 1, 3, 'ls2', 'gpf', 'vdd'),
    # CTL (badge_ctl); M1p and M1m stand in their own p-wells, bulk on source
    'c.Mnr': (NF, 2, 1, 8, 'ibc', 'ibc', 'vss'),
    'c.Mnp': (NF, 2, 1, 8, 'gpf', 'ibc', 'vss'),
    'c.Mpr': (PF, 4, 1, 8, 'gpfd', 'gpf', 'vdd'),
    'c.Mtr': (NF, 2, 1, 13, 'itr', 'ibc', 'vss'),
    'c.M1p': (NL, 10, 0.5, 2, 'dp', 'ap', 'sp'),
    'c.M1m': (NL, 10, 0.5, 2, 'dm', 'am', 'sm'),
    'c.Mbp': (PF, 4, 1, 20, 'dp', 'gpf', 'vdd'),
    'c.Mbm': (PF, 4, 1, 20, 'dm', 'gpf', 'vdd'),
    'c.Mfp': (NL, 16, 0.5, 4, 'vdd', 'dpg', 'gnm'),
    'c.Mfm': (NL, 16, 0.5, 4, 'vdd', 'dmg', 'gnp'),
    'c.Mfbp': (NF, 2, 1, 16, 'gnm', 'ibc', 'vss'),
    'c.Mfbm': (NF, 2, 1, 24, 'gnp', 'ibc', 'vss'),
    'c.M2p': (NF, 4, 0.5, 4, 'sp', 'gnm', 'vss'),
    'c.M2m': (NF, 4, 0.5, 4, 'sm', 'gnp', 'vss'),
    'c.Mfa': (NF, 4, 0.5, 4, 'gpt', 'gnp', 'vss'),
    'c.Mfb': (NF, 4, 0.5, 4, 'gpm', 'gnm', 'vss'),
    'c.Mpm': (PF, 20, 0.5, 3, 'gpmd', 'gpm', 'vdd'),
}
# res_high_po, one piece each as the schematics write them:
# name: (w, l, net a, net b); the row decides which end is up
RESISTORS = {
    's1.Rls': (5.73, 11.3, 'vdd', 'ls1'),
    's1.Rd': (5.73, 1.6, 'ls1', 'lsd1'),
    's1.Rps': (0.69, 2.0, 'gpsd', 'gps'),
    's1.Rfc': (0.69, 4.2, 'gps', 'gpsf'),
    's2.Rls1': (5.73, 10.82, 'ls2', 'vss'),
    's2.Rls2': (5.73, 10.82, 'ls2', 'vss'),
    's2.Rls3': (5.73, 10.82, 'ls2', 'vss'),
    's2.Rls4': (5.73, 10.82, 'ls2', 'vss'),
    's2.Rns': (0.69, 4.4, 'gns', 'gnsd'),
    's2.Rpf': (0.69, 6.83, 'gnsf', 'gns'),
    'c.Rpr1': (0.69, 28.03, 'gpfd', 'gpfm'),
    'c.Rpr2': (0.69, 28.03, 'gpfm', 'gpf'),
    'c.Rap1': (0.69, 27.15, 'ctlp', 'ap1'),
    'c.Rap2': (0.69, 27.15, 'ap1', 'ap2'),
    'c.Rap3': (0.69, 27.15, 'ap2', 'ap'),
    'c.Rbp1': (0.69, 27.15, 'ap', 'bp1'),
    'c.Rbp2': (0.69, 27.15, 'bp1', 'bp2'),
    'c.Rbp3': (0.69, 27.15, 'bp2', 'v12'),
    'c.Ram1': (0.69, 27.15, 'ctln', 'am1'),
    'c.Ram2': (0.69, 27.15, 'am1', 'am2'),
    'c.Ram3': (0.69, 27.15, 'am2', 'am'),
    'c.Rbm1': (0.69, 27.15, 'am', 'bm1'),
    'c.Rbm2': (0.69, 27.15, 'bm1', 'bm2'),
    'c.Rbm3': (0.69, 27.15, 'bm2', 'v12'),
    'c.Rdeg1': (1.41, 19.12, 'sp', 'sd'),
    'c.Rdeg2': (1.41, 19.12, 'sd', 'sm'),
    'c.Rpm': (0.69, 6.95, 'gpmd', 'gpm'),
}
MIMS = {'c.Ccp': ('dp', 'vss', 28.5, 17), 'c.Ccm': ('dm', 'vss', 28.5, 17)}

# gpt and gptg: the drain and gate sides of S2's tail-replica loop, each a
# port on its own bus (labelled there), joined outside the core (badge) so
# that the stab bench can open the loop between them (review H6); dp/dpg and
# dm/dmg likewise for CTL's follower loops (M1's drain and Cc; the gates of
# the level-shifting follower)
PORTS = ['vdd', 'vss', 'gp', 'gm', 'o2p', 'o2m', 'ctlp', 'ctln', 'v12', 'ibc', 'itr',
         'o1p', 'o1m', 'gnp', 'gnm', 'gpt', 'gptg', 'dp', 'dpg', 'dm', 'dmg']
# bus and track order: p and m nets side by side
ORDER = ['vss', 'vdd', 'ibc', 'itr', 'gpf', 'gpfd', 'gpfm', 'gnp', 'gnm', 'gpt', 'gptg', 'gpm', 'gpmd',
         'gp', 'gm', 'tail1', 'o1p', 'ls1', 'lsd1', 'o1m', 'gps', 'gpsd', 'gpsf', 'tail2', 'rt',
         'o2p', 'ls2', 'o2m', 'gns', 'gnsd', 'gnsf', 'ctlp', 'ctln', 'ap', 'am', 'ap1', 'am1',
         'ap2', 'am2', 'bp1', 'bm1', 'bp2', 'bm2', 'v12', 'sp', 'sm', 'sd', 'dp', 'dm', 'dpg', 'dmg']


def mirror(left, centre=''):
    """Left half, centre, then the left half mirrored: every device whose
    fingers are split evenly over the halves has its centroid at the row's
    centre (common centroid); a centre holds the odd fingers."""
    return left + centre + left[::-1]


def fingers(spec, names):
    """'AA BB' -> device names, one a finger; '.' is a dummy."""
    return [('DUM' if c == '.' else names[c]) for c in spec.replace(' ', '')]


def chain(names, first='bottom'):
    """Resistor pieces in series, as (w, l, top net, bottom net): the first
    net of the first piece on `first`, each joint on one side, so that it
    lies in one channel."""
    items, side = [], first
    for n in names:
        w, l, a, b = RESISTORS[n]
        items.append((w, l, b, a) if side == 'bottom' else (w, l, a, b))
        side = 'top' if side == 'bottom' else 'bottom'
    return items


def core(out):
    d = Drawing('badge_core')
    devs = {k: v[4:] for k, v in DEVICES.items()}
    placed = {}
    xc = 60.0           # rows are centred on x = xc

    def count(segs):
        for model, w, l, toks in segs:
            for t in toks:
                if t != 'DUM':
                    assert DEVICES[t][:3] == (model, w, l), t
                    placed[t] = placed.get(t, 0) + 1

    def row(y, *segs):
        count(segs)
        return d.stack(y, 'mos', list(segs), devs, xc, order=ORDER)

    def seg(names, left, centre='', half=0):
        """A segment of fingers: left, centre, left mirrored; or only the
        left half (half = 1) or only its mirror image (half = 2)."""
        left = left.replace(' ', '')
        spec = {0: mirror(left, centre), 1: left, 2: left[::-1]}[half]
        toks = fingers(spec, names)
        m = DEVICES[next(t for t in toks if t != 'DUM')]
        return (m[0], m[1], m[2], toks)

    y = 0.0
    # Long resistors at one pitch: the dividers' twelve pieces on 17 places
    # so that Rap, Rbp, Ram and Rbm have one centroid (place 8), p and m
    # mirror images (Rap on 0, 11, 13; Ram on 3, 5, 16; Rbp on 1, 9, 14; Rbm
    # on 2, 7, 15); Rdeg's pieces on 6 and 10, Rpr's on 4 and 12, Rpm on 8.
    pieces = {}
    for name, first in (('Rap', 'bottom'), ('Rbp', 'top'), ('Ram', 'bottom'), ('Rbm', 'top'),
                        ('Rdeg', 'bottom'), ('Rpr', 'bottom')):
        pieces[name] = chain(['c.%s%d' % (name, i) for i in (1, 2, 3) if 'c.%s%d' % (name, i) in RESISTORS],
                             first)
    pieces['Rpm'] = chain(['c.Rpm'])
    places = ['Rap', 'Rbp', 'Rbm', 'Ram', 'Rpr', 'Ram', 'Rdeg', 'Rbm', 'Rpm', 'Rbp', 'Rdeg', 'Rap',
              'Rpr', 'Rap', 'Rbp', 'Rbm', 'Ram']
    items = [pieces[n].pop(0) + (3.1,) for n in places]
    assert not any(pieces.values())
    # the short ones on either side: S1's level shift, its diodes' Rd and its
    # masters' drain resistors left, S2's four in parallel and its masters' right
    left = chain(['s1.Rls', 's1.Rd'], 'top') + chain(['s1.Rps', 's1.Rfc'])
    right = (chain(['s2.Rns']) + chain(['s2.Rpf'], 'top') + chain(['s2.Rls1'], 'top')
             + chain(['s2.Rls2'], 'top') + chain(['s2.Rls3'], 'top') + chain(['s2.Rls4'], 'top'))
    items = left + items + right
    width = sum(it[4] if len(it) > 4 else it[0] + 1.6 for it in items)
    y = d.stack(y, 'res', items, xc - width / 2, order=ORDER)

    # Rows in the order of the signal path, so that o1p/o1m and o2p/o2m run
    # short: CTL's bias and followers first, then S1's sinks and floors, S1's
    # pair, S1's loads, S2's pair, S2's loads and sources; no n-well within
    # 4.5 um of the deep n-well (nwell.7).
    # NMOS 2/1 on ibc: CTL's diode R, feeds N (gpf), Q (itr), U/V (follower
    # bias); S1's level-shift floor E
    n = dict(R='c.Mnr', N='c.Mnp', Q='c.Mtr', U='c.Mfbp', V='c.Mfbm', E='s1.Mfe')
    y = row(y, seg(n, '. UU VV RR QQ UU VV NN VV Q', 'E'))
    y = row(y, seg(n, '. UU VV RR QQ UU VV NN VV Q', 'EQE'))
    # CTL's followers M1p/M1m, each finger in its own p-well (bulk on its
    # source) over one deep n-well: P M M P; beside them the loop capacitors
    # on their drains dp and dm
    pocket = 7.4        # a pocket's p-well and a 1.6 um n-well wall
    pk = []
    for i, (name, body) in enumerate((('c.M1p', 'sp'), ('c.M1m', 'sm'), ('c.M1m', 'sm'), ('c.M1p', 'sp'))):
        sg = seg({'P': name}, '.', 'P')
        count([sg])
        pk.append((xc + (i - 1.5) * pocket, [sg], body))
    # Ccp left of the pockets and Ccm right of them, mirror images about xc
    cw = MIMS['c.Ccp'][2]
    y = d.stack(y, 'iso', pk, devs, [MIMS['c.Ccp'], MIMS['c.Ccm']],
                [xc - 2 * pocket - 6.0 - cw, xc + 2 * pocket + 6.0], order=ORDER)
    # NMOS on vss: S1's tail T outside, its sinks P/M among CTL's masters
    # M2p/M2m (A/B) inside, S1's steering master's feed C and CTL's
    # PMOS-master feeds F/G between; S1's floor in its tail (2/1) at the centre
    n = dict(T='s1.Mt', P='s1.Msp', M='s1.Msm', C='s1.Mfc', A='c.M2p', B='c.M2m',
             F='c.Mfa', G='c.Mfb')
    left = '. TT TT CC TT FF TT GG TT TT PP MM BB PP MM AA PP MM'
    y = row(y, seg(n, left, half=1), seg(dict(F='s1.Mff'), '. FFFFFFFFFF'),
            seg(n, left, half=2))
    # NMOS lvt: S1's pair ABBA (A = M1 on gp); CTL's level-shifting
    # followers Mfp/Mfm (P/M) PMMP MPPM
    # (two islands, PMMP and MPPM, so that gnm and gnp get a dummy pair each)
    n = dict(P='c.Mfp', M='c.Mfm')
    y = row(y, seg(dict(A='s1.M1', B='s1.M2'), '. AABB'),
            seg(n, '. PMMP .', half=1), seg(n, '. MPPM .', half=1))
    # PMOS lvt on ls1: S1's diodes ABBA, its steering sources around their master
    # (12 + 12 copies and 4 master fingers of 24/0.6: P and M in pairs with a
    # master finger between every four, the right half the left mirrored)
    y = row(y, seg(dict(A='s1.Mdp', B='s1.Mdm'), '. AABBBBAA'),
            seg(dict(P='s1.Mcp', M='s1.Mcm', S='s1.Mps'), '. PP MM S PP MM S PP MM'))
    # PMOS lvt on tail2: S2's pair ABBA (A = M1 on o1p); its tail master's
    # replica pair on rt (P on o1p, M on o1m)
    y = row(y, seg(dict(A='s2.M1', B='s2.M2'), '. AABBBBAA'),
            seg(dict(P='s2.Mrp', M='s2.Mrm'), '.', 'PM'))
    y += 1.0
    # NMOS on ls2: S2's steering sinks P/M around their master S; its diodes
    # (the diodes in two islands, PM and MP, each with its dummies, so that
    # o2p and o2m get one dummy a side each)
    n = dict(P='s2.Mdp', M='s2.Mdm')
    y = row(y, seg(dict(P='s2.Mcp', M='s2.Mcm', S='s2.Mns'), '. PP MM S PP MM', 'PSM'),
            seg(n, '. PM .', half=1), seg(n, '. MP .', half=1))
    y += 1.0
    # PMOS 20/0.5 on vdd: S2's tail T and its master A, sources P/M, the
    # steering master's feed K, CTL's master B (gpm); S1's level-shift feed I
    # (gpm) at the ends and centre. Beside them, 10/0.5 (half units): S2's
    # floors F/f (gptg) and G/g (gpm) on its outputs, p and m mirror images,
    # the odd fingers at the centre, and the floor's share in its tail, X
    # (gptg) and Y (gpm)
    n = dict(T='s2.Mt', A='s2.Mpt', P='s2.Msp', M='s2.Msm', K='s2.Mpf', B='c.Mpm', I='s1.Mfi')
    h = dict(F='s2.Mfp', f='s2.Mfm', G='s2.Mgp', g='s2.Mgm', X='s2.Mft', Y='s2.Mgt')
    y = row(y, seg(n, '. III TT PP TT MM TT PP TT MM T A K B II', 'PAKIBM'),
            seg(h, '. X F f G g Y', 'GFfg'))
    # PMOS 4/1 on gpf: CTL's diode R, Ib sources U/V (dp, dm); S2's
    # level-shift floor H
    n = dict(R='c.Mpr', U='c.Mbp', V='c.Mbm', H='s2.Mph')
    y = row(y, seg(n, '. UU VV R UU VV R U V', 'HHH'))
    y = row(y, seg(n, '. UU VV R UU VV R U V'))

    bad = {k: (placed.get(k, 0), v[3]) for k, v in DEVICES.items() if placed.get(k, 0) != v[3]}
    if bad:
        raise SystemExit('finger counts (drawn, schematic): %s' % bad)
    d.x0 = min(t[2] for t in d.tracks) - 0.5
    # o1p/o1m and o2p/o2m rise on lines at the rows' centre, p left of m
    d.buses(PORTS, ORDER, {'o1p': xc - 3.0, 'o1m': xc + 3.0, 'o2p': xc - 1.2, 'o2m': xc + 1.2})
    d.write(os.path.join(out, 'badge_core.gds'))


# ---- the drawing's device table against the schematics ----------------------
def schematic_devices(root='netlist'):
    """Devices of badge_core's three blocks on the core's nets, read from the
    netlists: name -> (model, finger w, l, fingers, nets...)."""
    def read(path):
        text = open(path).read().replace('\n+', ' ')
        subs, cur = {}, None
        for line in text.splitlines():
            t = line.split()
            if not t or t[0].startswith('*'):
                continue
            if t[0].lower() == '.subckt':
                cur = t[1]
                subs[cur] = {'ports': t[2:], 'lines': []}
            elif t[0].lower() == '.ends':
                cur = None
            elif cur:
                subs[cur]['lines'].append(t)
        return subs
    subs = {}
    for f in ('badge_core', 'badge_gcn', 'badge_gcp', 'badge_ctl'):
        subs.update(read(os.path.join(root, f + '.spice')))
    prefix = {'badge_gcn': 's1', 'badge_gcp': 's2', 'badge_ctl': 'c'}
    local = {'s1': {'ls': 'ls1', 'lsd': 'lsd1', 'tail': 'tail1'}, 's2': {'ls': 'ls2', 'tail': 'tail2'}, 'c': {}}
    out = {}
    for t in subs['badge_core']['lines']:
        sub = t[-1]
        pre = prefix[sub]
        conn = dict(zip(subs[sub]['ports'], t[1:-1]))
        for d in subs[sub]['lines']:
            name = d[0]
            params = dict(kv.split('=') for kv in d if '=' in kv)
            nets = [n for n in d[1:] if '=' not in n]
            model = nets.pop().replace('sky130_fd_pr__', '')
            nets = [conn.get(n, local[pre].get(n, n)) for n in nets]
            if name[0] in 'Cc' and not model.startswith('cap'):
                out['%s.%s' % (pre, name)] = ('ideal capacitor',)
                continue
            w, l = float(params.get('w', 0)), float(params.get('l', 0))
            nf = int(params.get('nf', 1))
            m = int(float(params.get('m', 1)))
            out['%s.%s' % (pre, name[1:] if name[0] in 'Xx' else name)] = (
                model, round(w / nf, 4), l, nf * m, *nets)
    return out


def check():
    """Prints every difference between the drawing's tables and the netlists."""
    sch = schematic_devices()
    drawn = {k: (v[0], float(v[1]), float(v[2]), v[3], *v[4:7]) for k, v in DEVICES.items()}
    for k, (w, l, top, bot) in RESISTORS.items():
        drawn[k] = ('res_high_po', float(w), float(l), 1, top, bot)
    for k, (top, bot, w, l) in MIMS.items():
        drawn[k] = ('cap_mim_m3_1', float(w), float(l), 1, top, bot)
    bad = 0
    for k in sorted(set(sch) | set(drawn)):
        a, b = drawn.get(k), sch.get(k)
        same = (a is not None and b is not None and a[:4] == b[:4]
                and set(a[4:6]) == set(b[4:6]) and (len(a) < 7 or a[6] in b[4:7]))
        if a is not None and b is not None and len(a) == 7:
            same = same and a[5] == b[5] and {a[4], a[6]} == {b[4], b[6]}
        if not same:
            print('%-10s drawn %s\n%-10s schematic %s' % (k, a, '', b))
            bad += 1
    print('%d differences' % bad)
    return bad


# ---- test cell: one of each device -----------------------------------------
def test_cell(out):
    d = Drawing('badge_test')
    d.x0 = 10.0
    devs = {'MN': ('d1', 'g1', 'vss'), 'MP': ('d2', 'g2', 'vdd')}
    y = d.stack(0.0, 'mos', [('nfet_01v8', 4, 0.5, ['DUM', 'MN', 'MN', 'DUM'])], devs)
    y = d.stack(y + 1.0, 'mos', [('pfet_01v8_lvt', 4, 0.35, ['DUM', 'MP', 'DUM'])], devs)
    y = d.stack(y, 'res', [(1.0, 10.0, 'r2', 'r1')], d.x0)
    y = d.stack(y, 'mim', [('c1', 'vss', 14.0, 14.0)], d.x0)
    devs.update({'MI': ('d3', 'g3', 's3'), 'MJ': ('d4', 'g4', 's4')})
    y = d.stack(y + 5.0, 'iso', [(d.x0 + 3, [('nfet_01v8_lvt', 10, 0.5, ['MI'])], 's3'),
                                 (d.x0 + 9, [('nfet_01v8_lvt', 10, 0.5, ['MJ'])], 's4')], devs)
    nets = ['vdd', 'vss', 'd1', 'g1', 'd2', 'g2', 'r1', 'r2', 'c1', 'd3', 'g3', 's3', 'd4', 'g4', 's4']
    d.buses(nets, nets)
    d.write(os.path.join(out, 'badge_test.gds'))


if __name__ == '__main__':
    out = sys.argv[1] if len(sys.argv) > 1 else 'build/layout'
    os.makedirs(out, exist_ok=True)
    if len(sys.argv) > 2 and sys.argv[2] == 'test':
        test_cell(out)
    elif len(sys.argv) > 2 and sys.argv[2] == 'check':
        sys.exit(1 if check() else 0)
    else:
        core(out)
