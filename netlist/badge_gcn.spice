* badge_gcn: S1, the first gain cell of BADGE (NMOS pair, lvt PMOS diode loads).
*
* Gain A = gm(pair at I0(1+x)) / gm(diode at I0(1-x+f)), about
* sqrt((1+x)/(1-x+f)) in square law and steeper in moderate inversion.
* I0 = 150 uA, f = 0.15. Currents come from CTL's masters (badge_ctl):
*   gnp  NMOS gate, Ib(1+x) per 4 units of 4/0.5     (Ib = 50 uA = I0/3)
*   gnm  NMOS gate, Ib(1-x) per 4 units of 4/0.5
*   gnf  NMOS gate, 2.5 uA per 2/1 unit (fixed, from iref)
*   (the steering sources' master stands on LS1 itself, in this cell)
* KCL at each output: diode + steer I0(1+x) = pair I0(1+x) + sink I0(1-x)
* + floor f*I0, so diode = I0(1-x+f); LS1 carries (4+2f)*I0 plus 4*Ib(1+x)
* and 7.5 uA, so R_LS sets Voff1 = vdd - LS1, rising with x.
* Polarity: the device gated by inp drains into outm, so
* outp - outm = +A (inp - inm).
*
* Units: m = N copies of a unit carry N times its current and share one
* mismatch draw; mult = N scales that draw by 1/sqrt(N), as N devices would.
.subckt badge_gcn vdd vss inp inm outp outm gnp gnm gnf
* Level shift: R_LS from vdd to ls carries 4.3*I0 + 7.5 uA + Ib(1+x) of the
* steering master and 3*Ib(1+x) of XMfd, 650 uA + 4*Ib(1+x) (0.85 mA at x = 0,
* tt). The 4*Ib(1+x) makes Voff1 track x (the architecture's provision): 433
* ohm (res_high_po 5.73 x 7.4 um, heads 14 %) gives Voff1 = 0.38 V at
* x = -0.7 and 0.52 V at +0.7 (tt; 0.35-0.49 V at ss_cold, op bench), so
* CM1 = vdd - Voff1 - Vsg(diode)
* rises at x = -0.7, where S2's diode Vgs lifts CM2 under S2's pair, and
* falls at +0.7, where S2's tail needs its Vsd (review R5). A fixed Voff1 of
* 0.30 V (400 ohm, with a complement Ib(1-x) for XMfd) left S2's tail 27 mV
* over Vdsat at x = +0.7, ss_hot. Voff1 follows iref * R of the same
* poly, so it holds over the corners. The tracking costs 0.2 mW.
XRls vdd ls vss sky130_fd_pr__res_high_po w=5.73 l=7.4 mult=1
* Input pair: lvt so the tail keeps >= 0.2 V at 0.95 V input CM, ss_cold;
* W*L = 80 um2 a device (sigma(Vt) 0.61 mV, the kit's 5.46 mV um), W/L as
* 40/0.5 had, so gm/ID (12..19 over x) and the gain law stay; at 40/0.5 its
* current mismatch was a third of the output offset before trim (failure
* note 75).
XM1 outm inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=11.6 pd=92 ps=92
XM2 outp inm tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=11.6 pd=92 ps=92
* Tail 2*I0(1+x) = 6 * Ib(1+x): 24 units of CTL's gnp master (6x of its 4
* units). Its Vds (0.22 V at x = +0.7, 0.3 V at -0.7) is near the master's
* (0.21-0.5 V), closest at x = +0.7, where the diode current is a small
* difference of large copies (review R2).
XMt tail gnp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24 mult=24
* Sinks I0(1-x) = 3 * Ib(1-x) at each output: 12 units of gnm; separate
* instances a side so that their mismatch is drawn apart.
XMsp outp gnm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12
XMsm outm gnm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12
* Floor f*I0 = 22.5 uA at each output (9 units of gnf), so a diode never
* starves at x = +0.7 or an overshoot to +0.8 (review R2).
XMfp outp gnf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9 mult=9
XMfm outm gnf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9 mult=9
* Diode loads: lvt PMOS from ls; 67-277 uA over x. W = 96 keeps Vsg at
* 277 uA (x = -0.7) near 0.55 V at tt, so that CM1 leaves S2's pair its Vsd
* (review R5), with gm/ID 10-17 over x; its Cgs is a third of the node.
XMdp outp outp ls vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=8 ad=13.9 as=13.9 pd=110 ps=110
XMdm outm outm ls vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=8 ad=13.9 as=13.9 pd=110 ps=110
* Steering sources I0(1+x) from ls: 9 units of the master XMps, which stands
* on ls itself, so master and copy see the same source potential (review R1;
* a separate replica node missed by 20 mV moved the copies 20%).
XMcp outp gps ls vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=9 mult=9
XMcm outm gps ls vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=9 mult=9
* Master: 3 units fed Ib(1+x) by 4 units of gnp (XMfc). Its drain sits
* Ib(1+x)*Rps above its gate, so its Vsd is its Vsg less that drop: the
* copies' Vsd is the diode's Vsg (ls - CM1), 0.2 V under the master's Vsg at
* x = +0.7 and equal at x = -0.7, as the drop is (2.85 k: 0.22 V at 77 uA,
* 0.03 V at 12 uA). Without it the copies gave 10 % less than 3x at x = +0.7,
* ss_cold. XMfd (12 units of gnp, 3*Ib(1+x)) and XMfe (3 units of gnf) also
* hang on ls, so that Voff1 tracks x (see R_LS above).
XMps gpsd gps ls vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 mult=3
XRps gpsd gps vss sky130_fd_pr__res_high_po w=0.69 l=4.93 mult=1
* XMfc's drain sits Ib(1+x)*Rfc under gps, so at x = +0.7 it runs at the
* tail's Vds (0.22 V, not 0.35 V, which gave 4 % more than the tail's share):
* the tail and its opposing steering current then err alike and cancel in
* the diode (1.6 k: 0.12 V at 77 uA).
XRfc gps gpsf vss sky130_fd_pr__res_high_po w=0.69 l=2.28 mult=1
XMfc gpsf gnp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMfd ls gnp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12
XMfe ls gnf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
* No estimated wire loads: the cell is drawn (layout/badge_core.py), and its
* extracted netlist carries the real wiring wherever the core is simulated.
.ends badge_gcn
