# badge_core layout: DRC and LVS failures met

Each failure seen while drawing badge_core (layout/badge_core.py), its cause
and its fix. Checks: `signoff run signoff/core.toml` (the kit's KLayout deck
sky130A_mr.drc, Magic's full rules, netgen).

1. **via.4a, met1.2, met1.6, via.5a (both decks); LVS: devices unconnected.**
   The met1 stub from a gate contact ended 0.16 um short of its met2 track
   instead of 0.16 um past it, so each via1 stood on no met1. Fix: a stub runs
   through its via and 0.16 um beyond, on the side away from the row.
2. **m1.5 (KLayout), met1.5 (Magic) at res_high_po heads.** The met1 over a
   head's mcon array enclosed it by 0.03 um all round; the rule wants 0.06 um on
   one pair of opposite sides. Fix: the head's met1 is the mcon array's box
   plus 0.06 um.
3. **licon.8a (Magic) at S2's diode gates (nfet_01v8_lvt, L = 0.15).** The
   poly pad widened to 0.27 um for the gate licon ended 0.05 um above it, where
   the finger narrows to 0.15 um; Magic wants 0.08 um of poly beyond the licon
   on two opposite sides. Fix: the pad reaches 0.08 um above the licon (0.22 um
   below the diffusion, still 0.075 um or more from it).
4. **LU.3 (Magic): P-diffusion more than 15 um from an N-tap** in the 20 um
   PMOS row (S2's tail and sources, CTL's masters): the row had one tap strip,
   on its drain side. Fix: rows with fingers wider than 12 um get a second tap
   strip under the gate contacts, tied to the body track of the gate channel.
5. **licon.9 + psdm.5a (Magic)** in the 16 um NMOS row (CTL's level-shifting
   followers): that new p-tap strip stood 0.19 um from the gates' poly licons;
   a P-diffusion needs 0.235 um. Fix: the strip sits 0.75 um below the
   diffusion (0.28 um from the licons).
6. **LVS: "the schematic holds ideal elements, which can't be drawn":
   Xs1/Cw_outp, Xctl/Cw_gnp and 10 more.** The estimated wire loads of
   badge_gcn, badge_gcp and badge_ctl stay in the schematic after the core is
   drawn. Fix (in the netlists, as their comments said): the Cw_ lines went
   once the core was drawn (05703c8); the extracted netlist carries the real
   wiring.
7. **m3.3ab, m4.5ab (the kit's sky130A.lydrc, run by hand with FEOL on and
   one thread; signoff runs sky130A_mr.drc, which passed).** The MIMs' 2 um
   met3 tab on the 14.6 um bottom plate and the 1 um met4 strap on the top
   plate: the deck splits metal into 'huge' (3 um or wider) and the rest, and
   reads the joint as a huge-to-narrow spacing of 0. Fix: tab and strap 3.2 um
   wide, so that they are part of the huge shape.
8. **licon.7 and licon.12 in sky130A.lydrc: left as they are.** licon.7 flags
   every 0.19 x 2.0 um slot licon of a res_high_po head (the deck tests the
   tap enclosure rule on every licon wider than 0.17 um; Magic's own
   res_high_po_0p69 gives the same 2 errors). licon.12 ("max. sd width without
   licon 5.7 um") is coded as "no transistor diffusion larger than 5.7 um in
   both directions", so it flags every unbroken finger row with w >= 10 um
   longer than 5.7 um (S1's and S2's pairs, S1's diodes, CTL's level-shifting
   followers, the outer segments of the 20 um PMOS row), whose every source
   and drain has licons over its full width. Breaking the pairs' diffusion
   for it would cost their matching; sky130A_mr.drc and
   Magic's rules pass.
9. **Bandwidth: the extracted core's wiring on o1p/o1m and o2p/o2m**
   (design note, not a check). With every net's met3 line left of the rows,
   each o1/o2 track ran the full width to it: 160 fF on o1p (46 fF of it to
   o1m) against the schematic's 8 fF estimate; the ac bench at tt fell from
   244 to 194 MHz (S1's pole 647 -> 395 MHz). Fix: the rows in signal-path
   order, o1p/o1m and o2p/o2m on met3 lines at the rows' centre (p left, m
   right), 1 um between their tracks and any other, S1's sinks and floors at
   the centre of their row: about 100 fF on each. With the core of db45468
   the ac bench gives 211 MHz at tt and 167 MHz at ss_hot on the extracted
   core (schematic 240 and 190; limit 150); S1's pole 433 MHz at tt against
   564 on the schematic, most of the rest being finger-level coupling to ls1
   and vss inside S1's load row.
10. **licon.3 (KLayout), licon.1 (Magic): tap licons 0.165 um wide.** Tap
    strips spread their licons evenly between both ends; a pitch off the
    5 nm grid put centres on 2.5 nm, and each edge snapped its own way. Fix:
    the pitch rounded down to the grid, the centres snapped before the
    squares are drawn, the last licon at the strip's end. The same spreading
    fixed an earlier near miss: the last contact of a tap strip could fall
    0.125 um from the row's last source/drain column (met1.2 in the test cell
    of the isolated p-wells).
11. **LVS: sp and sm one net ("well@...") and a res_high_po missing**, once
    CTL's followers stood in isolated p-wells with bulk on source (P M M P).
    The pockets' p-wells (a finger, two dummies, a tap strip and 0.5 um of
    margin: 5.74 um) were 5.4 um apart, so the n-well walls between them
    vanished and the four pockets were one p-well, shorting sp to sm and
    Rdeg's two pieces. Fix: pockets 7.4 um apart, a 1.6 um n-well wall.
