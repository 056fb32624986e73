* badge_gcn: S1, the first gain cell of BADGE (NMOS pair, lvt PMOS diode loads).
*
* Gain A = gm(pair at I0(1+x)) / gm(diode at I0(1-x+f)), about
* sqrt((1+x)/(1-x+f)) in square law and steeper in moderate inversion.
* I0 = 150 uA, f = 0.15. Currents come from CTL's masters (badge_ctl):
*   gnp  NMOS gate, Ib(1+x) per 4/0.5 unit          (Ib = 50 uA = I0/3)
*   gnm  NMOS gate, Ib(1-x) per 4/0.5 unit
*   gnf  NMOS gate, 2.5 uA per 2/1 unit (fixed, from iref)
*   (the steering sources' master stands on LS1 itself, in this cell)
* KCL at each output: diode = steer I0(1+x) + sink I0(1-x) + floor f*I0
* - pair I0(1+x) = I0(1-x+f); LS1 carries (4+2f)*I0 plus the master's
* (2+f)*Ib, whatever x is, so R_LS sets Voff1 = vdd - LS1.
* Polarity: the device gated by inp drains into outm, so
* outp - outm = +A (inp - inm).
*
* Units: m = N copies of a unit carry N times its current and share one
* mismatch draw; mult = N scales that draw by 1/sqrt(N), as N devices would.
.subckt badge_gcn vdd vss inp inm outp outm gnp gnm gnf
* Level shift: R_LS from vdd to ls carries 4.3*I0 + 2.15*Ib = 752 uA; 530 ohm
* (res_high_po 2 um wide: body 1.4 sq + heads) gives Voff1 = 0.4 V, which
* covers S2's tail Vdsat + 50 mV + the Vsg gap of S2's pair over S1's diode at
* x = +0.7 (review R5).
XRls vdd ls vss sky130_fd_pr__res_high_po w=2 l=2.1 mult=1
* Input pair: lvt so the tail keeps >= 0.2 V at 0.95 V input CM, ss_cold;
* W*L = 20 um2 a device for sigma(Vos) about 1 mV; gm/ID 12..19 over x.
XM1 outm inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
XM2 outp inm tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
* Tail 2*I0(1+x) = 6 * Ib(1+x): 24 units of CTL's gnp master (6x of its 4 units).
XMt tail gnp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24 mult=24
* Sinks I0(1-x) = 3 * Ib(1-x) at each output: 12 units of gnm; separate
* instances a side so that their mismatch is drawn apart.
XMsp outp gnm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12
XMsm outm gnm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12
* Floor f*I0 = 22.5 uA at each output by design, so a diode never starves at
* x = +0.7 or an overshoot to +0.8 (review R2). The sinks run at Vds = CM1
* (0.9 V) against their master's 0.3-0.55 V and give about 10 uA more than
* 3*Ib(1-x); the floor is cut to 5 units (12.5 uA) so that the sum is the
* designed I0(1-x+f) (op bench: within 5 % at x = 0 and +0.7, tt).
XMfp outp gnf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XMfm outm gnf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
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
* Master: 3 units fed Ib(1+x) by 4 units of gnp; its complement Ib(1-x) + f*Ib
* (4 units of gnm, 3 of gnf) also hangs on ls, so ls's current stays constant.
XMps gps gps ls vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 mult=3
XMfc gps gnp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMfd ls gnm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMfe ls gnf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
* Estimated wire loads (go once the cell is drawn and extracted).
Cw_outp outp vss 8f
Cw_outm outm vss 8f
Cw_tail tail vss 5f
Cw_ls ls vss 10f
.ends badge_gcn
