* badge_gcp: S2, the second gain cell of BADGE, the flipped mirror of S1
* (lvt PMOS pair, NMOS diode loads standing on LS2 = vss + Voff2).
*
* Gain A = gm(pair at I0(1+x+g)) / gm(diode at I0(1-x+f2)); I0 = 150 uA,
* f2 = 4/9, g = 1/9 (the share of the floor in the tail).
* Currents come from CTL's masters (badge_ctl):
*   gpt  the tail-replica loop's drain side: the replica pair's drains, which
*        CTL sinks by Ib(1+x) (badge_ctl's XMfa)
*   gptg its gate side: PMOS gate on vdd, Ib(1+x) per 3 units of 20/0.5
*        (Ib = 50 uA = I0/3), the master XMpt and every copy of it (see the
*        tail). gpt and gptg are one net in use: badge joins them outside the
*        core, so that the stab bench can open the loop between them (review
*        H6) with no element inside the drawn core.
*   gpm  PMOS gate on vdd, Ib(1-x) per 3 units of 20/0.5
*   gpf  PMOS gate on vdd, 2.5 uA per 4/1 unit (fixed, from iref)
*   (the steering sinks' master stands on LS2 itself, in this cell)
* KCL at each output: diode = pair I0(1+x+g) + source I0(1-x) + floor
* (f2-g)*I0 - steering sink I0(1+x) = I0(1-x+f2); LS2 carries (4+2*f2)*I0
* plus the master's Ib(1+x) + 7.5 uA, so Voff2 rises a little with x.
* Polarity: the device gated by inp drains into outm, so
* outp - outm = +A (inp - inm).
*
* Units: m = N copies of a unit carry N times its current and share one
* mismatch draw; mult = N scales that draw by 1/sqrt(N), as N devices would.
.subckt badge_gcp vdd vss inp inm outp outm gpt gptg gpm gpf
* Level shift: R_LS from ls to vss carries the diodes, steering sinks and
* master currents, 2*(2+f2)*I0 + Ib(1+x) + 7.5 uA = 740-810 uA at tt over
* x; 168 ohm (four res_high_po in parallel, each 5.73 x 10.82 um, 673 ohm,
* heads 9 %) gives Voff2 = 0.14-0.15 V: CM2 (OUT's input) = Voff2 +
* Vgs(diode) is 0.87-0.89 V at x = +0.7 (OUT's tails keep 75 mV over Vdsat
* at ss_cold, code 0) and 1.0 V at x = -0.7, where S2's pair keeps its Vsd
* (tail - CM2: 73 mV over Vdsat at ff_hot, 115 mV at ss_hot, code 0; review
* R5). Until failure note 99 a complement Ib(1-x) (3 units of gpm) held
* LS2's current constant; it lifted Voff2 at x = -0.7, where S2's pair has
* the least Vsd (26 mV over Vdsat at ff_hot, code 0), so it went, and the
* pieces grew from 10.6 um to keep CM2 at +0.7. Voff2 follows iref * R of
* the same poly, so it holds over the corners. Voff2 = 0.24 V left S2's
* pair in triode at x = -0.7 once the diode moved to strong inversion.
XRls1 ls vss vss sky130_fd_pr__res_high_po w=5.73 l=10.82 mult=1
XRls2 ls vss vss sky130_fd_pr__res_high_po w=5.73 l=10.82 mult=1
XRls3 ls vss vss sky130_fd_pr__res_high_po w=5.73 l=10.82 mult=1
XRls4 ls vss vss sky130_fd_pr__res_high_po w=5.73 l=10.82 mult=1
* Input pair: lvt PMOS (review R5), W = 80: gm/ID about 10 at x = 0, Vsg
* 0.35-0.55 V over x; its Cgg is half of S1's output node.
XM1 outm inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=11.6 pd=92 ps=92
XM2 outp inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=11.6 pd=92 ps=92
* Tail 2*I0(1+x) = 6 * Ib(1+x): 18 units of the gptg master XMpt (3 units),
* and the floor's share 2*g*I0 beside it (XMft, XMgt, see the floors).
* Its Vsd is only 0.28-0.47 V (the tail node is CM1 + Vsg of the pair), so the
* master stands on a replica of the tail node (rt): its drain feeds a replica
* pair, a sixth of a pair device each (80/6 um) at the pair's current density,
* gated by inp and inm like the pair, whose joined drains are the master's
* gate, sunk by Ib(1+x) from CTL (XMfa). Master and tail then see one Vsd
* within 9-26 mV at x = +0.7 over the corners (op bench: 0.37-0.41 V; review
* R2, F1): a diode master
* on vdd ran at 1.2 V and the tail gave 10 % less than 6x at ss_cold, which
* came out of the diodes. The replica's signal currents cancel in its
* joined drains; it adds a sixth of the pair's gate capacitance at S1's
* outputs. The loop (gptg, about 2 pF of gates, against rt at 1/gm) is a
* diode with a fast cascode: its second pole is near 2 GHz. Its gate side
* (gptg: the 32 gate fingers of XMt, XMpt, XMfp, XMfm, XMft, XMpf) and its drain
* side (gpt: XMrp, XMrm and CTL's sink) are separate ports, joined in badge,
* so that the stab bench probes the loop between them.
XMt tail gptg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=18 mult=18
XMpt rt gptg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=3 mult=3
XMrp gpt inp rt vdd sky130_fd_pr__pfet_01v8_lvt w=13.33 l=0.35 nf=1 ad=3.87 as=3.87 pd=27.2 ps=27.2
XMrm gpt inm rt vdd sky130_fd_pr__pfet_01v8_lvt w=13.33 l=0.35 nf=1 ad=3.87 as=3.87 pd=27.2 ps=27.2
* Sources I0(1-x) into each output: 9 units of gpm; one instance a side.
XMsp outp gpm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=9 mult=9
XMsm outm gpm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=9 mult=9
* Floor f2*I0 under each diode, f2 = 4/9 (66.7 uA at tt), 4/3*Ib whatever x
* is, from units of gptg and gpm in equal numbers (Ib(1+x) + Ib(1-x)).
* S2's floor is three times S1's, so that its diode carries 0.74*I0 at
* x = +0.7 and sits in strong inversion (THD, review F1), and so that
* full-scale trim (+-30 uA) leaves it at least 0.2*I0 at x = +0.8 (review
* F3). A quarter of it, g = 1/9 of I0 a side, flows in the tail (XMft,
* XMgt) and so through the pair, as S1's whole floor does (failure note
* 116): the diode still carries I0(1-x+f2) (KCL above), while the pair
* carries I0(1+x+g), 0.41*I0 at x = -0.7, so moderate inversion bends
* the law's low end less (failure note 117). It costs range at that end
* (25.44 dB at ff_hot, ac bench). Half units (10/0.5) carry the split:
* three a kind at each output, two a kind in the tail. The gptg units at
* the outputs stand at 0.7 V
* against their master's 0.3 V, about 5 % over: 2.5 uA of the floor; those
* in the tail stand at the tail's Vsd, as the tail does.
XMfp outp gptg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 mult=3
XMfm outm gptg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 mult=3
XMgp outp gpm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 mult=3
XMgm outm gpm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 mult=3
XMft tail gptg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
XMgt tail gpm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
* Diode loads: lvt NMOS on ls, W = 10, L = 0.3, in strong inversion where
* THD is made. The swing here at 0.8 Vppd out is about +-23 mV a side, and
* the diode carries least at x = +0.7 (119 uA at tt), where m = gm/ID * swing
* sets its distortion (review R3 budgets m <= 0.3). At 12 uA/um gm/ID is
* 11.5 at tt, 14.5 at ss_cold, 12.7 at ff_cold (m 0.26, 0.31, 0.29; thd
* bench), against 17-23 (m up to 0.5) for the former 8/0.15 at 62 uA; its gm
* at x = +0.7 (1.4 mS at tt) is above the former's, so S2's pole holds. Vgs
* 0.72-0.85 V over 120-360 uA. W = 6 (m 0.23-0.28) lifted CM2 by 0.1 V more
* at x = -0.7, and W = 9 left S2's pair 44 mV over Vdsat there (ss_hot).
XMdp outp outp ls vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XMdm outm outm ls vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
* Steering sinks I0(1+x) to ls: 9 units of the master XMns, which stands on
* ls itself (review R1).
XMcp outp gns ls vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9 mult=9
XMcm outm gns ls vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9 mult=9
* Master: 3 units fed Ib(1+x) by 3 units of gptg (XMpf). Its drain sits
* Ib(1+x)*Rns under its gate, so its Vds is its Vgs less that drop, near the
* copies' Vds (CM2 - ls) at x = +0.7, where the diode current is a small
* difference. Rns 2.6 k (0.69 x 4.4 um; 0.2 V at 77 uA) puts the master
* 0.13 V under its copies at x = +0.7 (0.58 against 0.71 V at tt, 0.54
* against 0.68 V at ff_hot), so the copies sink about 2 % more than 3x and
* S2's diode current at x = +0.7 is centred between ss_cold (-11.8 %) and
* ff_hot (+11.9 %); at 1.6 k it read -9.5 and +15.1 % (failure note 99).
* XMpf's drain sits Ib(1+x)*Rpf above gns, near the tail node at x = +0.7
* (3.75 k: 0.29 V at 77 uA), so XMpf and the tail err alike and cancel in
* the diode. 7.5 uA (3 units of gpf) also flows into ls.
XMns gnsd gns ls vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
XRns gns gnsd vss sky130_fd_pr__res_high_po w=0.69 l=4.4 mult=1
XMpf gnsf gptg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=3 mult=3
XRpf gnsf gns vss sky130_fd_pr__res_high_po w=0.69 l=6.83 mult=1
XMph ls gpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
* No estimated wire loads: the cell is drawn (layout/badge_core.py), and its
* extracted netlist carries the real wiring wherever the core is simulated.
.ends badge_gcp
