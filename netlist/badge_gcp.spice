* badge_gcp: S2, the second gain cell of BADGE, the flipped mirror of S1
* (lvt PMOS pair, NMOS diode loads standing on LS2 = vss + Voff2).
*
* Gain A = gm(pair at I0(1+x)) / gm(diode at I0(1-x+f)); I0 = 150 uA, f = 0.15.
* Currents come from CTL's masters (badge_ctl):
*   gpt  PMOS gate on vdd, Ib(1+x) per 3 units of 20/0.5  (Ib = 50 uA = I0/3)
*   gpm  PMOS gate on vdd, Ib(1-x) per 3 units of 20/0.5
*   gpf  PMOS gate on vdd, 2.5 uA per 4/1 unit (fixed, from iref)
*   (the steering sinks' master stands on LS2 itself, in this cell)
* KCL at each output: diode = pair I0(1+x) + source I0(1-x) + floor f*I0
* - steering sink I0(1+x) = I0(1-x+f); LS2 carries (4+2f)*I0 plus the master's
* (2+f)*Ib whatever x is.
* Polarity: the device gated by inp drains into outm, so
* outp - outm = +A (inp - inm).
*
* Units: m = N copies of a unit carry N times its current and share one
* mismatch draw; mult = N scales that draw by 1/sqrt(N), as N devices would.
.subckt badge_gcp vdd vss inp inm outp outm gpt gpm gpf
* Level shift: R_LS from ls to vss carries 4.3*I0 + 2.15*Ib = 752 uA; about
* 320 ohm (res_high_po 2 um wide, short body + heads) gives Voff2 = 0.24 V: it
* lifts CM2 (OUT's input) to Voff2 + Vgs(diode) = 0.85-0.95 V, so OUT's tails
* keep their Vds at x = +0.7, while S2's pair keeps its Vsd at x = -0.7
* (review R5).
XRls ls vss vss sky130_fd_pr__res_high_po w=2 l=0.75 mult=1
* Input pair: lvt PMOS (review R5), W = 80: gm/ID about 10 at x = 0, Vsg
* 0.35-0.55 V over x; its Cgg is half of S1's output node.
XM1 outm inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=11.6 pd=92 ps=92
XM2 outp inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=11.6 pd=92 ps=92
* Tail 2*I0(1+x) = 6 * Ib(1+x): 18 units of the gpt master (3 units); gm/ID
* about 11 at 510 uA (x = +0.7) for Vdsat near 0.14 V.
XMt tail gpt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=18 mult=18
* Sources I0(1-x) into each output: 9 units of gpm; one instance a side.
XMsp outp gpm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=9 mult=9
XMsm outm gpm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=9 mult=9
* Floor f*I0 = 22.5 uA into each output: 9 units of gpf (review R2).
XMfp outp gpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9 mult=9
XMfm outm gpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9 mult=9
* Diode loads: lvt NMOS on ls, W = 8, L = 0.15. The swing here at 0.8 Vppd
* out is about +-24 mV a side, and the diode carries least at x = +0.7, where
* m = gm/ID * swing sets its distortion (review R3 budgets m <= 0.3). W = 8
* puts 62 uA at 8 uA/um: gm/ID about 17 by the tables (sizing/size.py), 19.6
* with 16 um, so m is about 0.4: THD 0.75 % at tt against 1.28 % with 16 um
* (thd bench); still over the budget, as the cold corners show. Vgs 0.65-0.8 V
* over 62-290 uA; short L keeps the node fast.
XMdp outp outp ls vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMdm outm outm ls vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* Steering sinks I0(1+x) to ls: 9 units of the master XMns, which stands on
* ls itself (review R1).
XMcp outp gns ls vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9 mult=9
XMcm outm gns ls vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9 mult=9
* Master: 3 units fed Ib(1+x) by 3 units of gpt; its complement Ib(1-x) + f*Ib
* (3 units of gpm, 3 of gpf) also flows into ls, so ls's current stays constant.
XMns gns gns ls vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
XMpf gns gpt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=3 mult=3
XMpg ls gpm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=3 mult=3
XMph ls gpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
* Estimated wire loads (go once the cell is drawn and extracted).
Cw_outp outp vss 8f
Cw_outm outm vss 8f
Cw_tail tail vss 5f
Cw_ls ls vss 10f
.ends badge_gcp
