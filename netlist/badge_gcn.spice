* badge_gcn: S1, the first gain cell of BADGE (NMOS pair, lvt PMOS diode loads).
*
* Gain A = gm(pair at I0(1+x+f)) / gm(diode at I0(1-x+f)), about
* sqrt((1+x+f)/(1-x+f)) in square law and steeper in moderate inversion.
* I0 = 150 uA, f = 0.15. Currents come from CTL's masters (badge_ctl):
*   gnp  NMOS gate, Ib(1+x) per 4 units of 4/0.5     (Ib = 50 uA = I0/3)
*   gnm  NMOS gate, Ib(1-x) per 4 units of 4/0.5
*   gnf  NMOS gate, 2.5 uA per 2/1 unit (fixed, from iref)
*   gpm  PMOS gate on vdd, Ib(1-x) per 3 units of 20/0.5 (XMfi, level shift)
*   (the steering sources' master stands on LS1 itself, in this cell)
* KCL at each output: diode + steer I0(1+x) = pair I0(1+x+f) + sink
* I0(1-x), so diode = I0(1-x+f): the floor f*I0 that keeps each diode on
* flows through the pair, from the tail (XMff). LS1 gives out (4+2f)*I0 plus
* Ib(1+x) and 7.5 uA, and R_LS carries that less XMfi's 11/3*Ib(1-x), so
* Voff1 = vdd - LS1 rises with x.
* The diodes stand on lsd, Rd below LS1, where the steering sources and
* their master stand.
* Polarity: the device gated by inp drains into outm, so
* outp - outm = +A (inp - inm).
*
* Units: m = N copies of a unit carry N times its current and share one
* mismatch draw; mult = N scales that draw by 1/sqrt(N), as N devices would.
.subckt badge_gcn vdd vss inp inm outp outm gnp gnm gnf gpm
* Level shift: ls gives out the diodes' and steering sources' 2*(2+f)*I0,
* the steering master's Ib(1+x) and XMfe's 7.5 uA, 652.5 uA + Ib(1+x) (tt).
* XMfi (11 units of gpm) sources 11/3*Ib(1-x) of that into ls from vdd and
* R_LS (res_high_po 5.73 x 11.3 um, about 705 ohm at tt) the rest, so
* Voff1 = vdd - ls tracks x (the architecture's provision) while vdd's
* current into ls stays 652.5 uA + Ib(1+x): Voff1 = 0.29 V at x = -0.7,
* 0.39 V at 0 and 0.50 V at +0.7 (tt; 0.27-0.48 V at ss_cold, 0.29-0.51 V
* at ff_hot; schematic op). CM1 = vdd - Voff1 - Rd*I(diodes) - Vsg(diode)
* then rises at x = -0.7, where S2's diode Vgs lifts CM2 under S2's pair,
* and falls at +0.7, where S2's tail needs its Vsd (review R5). It falls by
* no more than that needs: at x = +0.7 S2's tail keeps 208 mV or more over
* Vdsat at the five corners and four crossings, and S1's pair, whose Vds is
* CM1 less its tail, 107 mV at ss_cold and ss_cold_polylow with a 1.05 V
* input CM, its least (schematic op). A lower CM1 there (13 units and 12.6
* um, 60 mV for the pair) let the pair's output conductance flatten the
* law's top (failure note 117). Voff1 follows iref * R of the same poly, so
* it holds over the corners. XMfi's Vsd is Voff1: at x = -0.7, where it
* carries most, it keeps 115 mV over Vdsat at ff_hot and 145 mV at ss_cold
* (schematic op). Fed so, the tracking adds nothing to vdd's current
* (failure note 115).
* Rd (res_high_po 5.73 x 1.6 um, about 160 ohm) carries the diodes' current
* 2*I0(1-x+f): the steering sources' Vsd is the diode's Vsg plus that drop,
* 20-22 mV at x = +0.7, where fast devices at 125 C leave the diode's Vsg
* (0.24 V) under the sources' Vdsat + 50 mV (0.21 + 0.05 V); their margin
* at ff_hot goes from 32 to 54 mV (op bench) without more width, which
* costs S1's pole (failure notes 85, 100). It carries no differential
* current, so the gain is unchanged.
XRls vdd ls vss sky130_fd_pr__res_high_po w=5.73 l=11.3 mult=1
XRd ls lsd vss sky130_fd_pr__res_high_po w=5.73 l=1.6 mult=1
* Input pair: lvt so the tail keeps >= 0.2 V at 0.95 V input CM, ss_cold;
* W*L = 20 um2 a device for sigma(Vos) about 1 mV; gm/ID 12..19 over x.
XM1 outm inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
XM2 outp inm tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
* Tail 2*I0(1+x) = 6 * Ib(1+x): 24 units of CTL's gnp master (6x of its 4
* units), and the floor XMff below. Its Vds (0.25 V at x = +0.7, 0.34 V at
* -0.7 at tt, op bench) is near the master's
* (0.21-0.5 V), closest at x = +0.7, where the diode current is a small
* difference of large copies (review R2).
XMt tail gnp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24 mult=24
* Sinks I0(1-x) = 3 * Ib(1-x) at each output: 12 units of gnm; separate
* instances a side so that their mismatch is drawn apart.
XMsp outp gnm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12
XMsm outm gnm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12
* Floor: 20 units of gnf in the tail, 2*f*I0 at the copies' Vds. A diode
* still never starves at x = +0.7 or an overshoot to +0.8 (review R2), and
* the pair does not run down to 0.3*I0 at x = -0.7: its current spans
* 0.45-1.85 I0, so moderate inversion there bends the gain curve less over
* the central 20 dB (law 1.36 dB at ff_hot, 1.34 at ss_cold, 1.03-1.08 at
* the other corners; ac bench, extracted core). The range falls 2.5 dB
* (26.63 dB at ff_hot); S1's outputs carry 18 drains fewer (bandwidth
* 155.1 MHz at ss_hot). The copies stand at the tail's 0.21-0.39 V
* (129-251 mV over Vdsat, op bench), and give about 4 % less than at a
* diode's Vds: 20 units, not 18, keep S1's diode currents and floor where
* 9 units at each output had them (diode_floor 46.1 uA at ss_hot; failure
* note 116).
XMff tail gnf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 mult=20
* Diode loads: lvt PMOS from lsd (Rd below ls); 67-277 uA over x. W = 96
* keeps Vsg at 277 uA (x = -0.7) near 0.55 V at tt, so that CM1 leaves S2's
* pair its Vsd
* (review R5), with gm/ID 10-17 over x; its Cgs is a third of the node.
XMdp outp outp lsd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=8 ad=13.9 as=13.9 pd=110 ps=110
XMdm outm outm lsd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=8 ad=13.9 as=13.9 pd=110 ps=110
* Steering sources I0(1+x) from ls: 3 times the master XMps, which stands
* on ls itself, so master and copy see the same source potential (review R1;
* a separate replica node missed by 20 mV moved the copies 20%). Their Vsd is
* only the diode's Vsg, 0.24 V at ff, 1.7 V, 125 C and x = +0.7, where 9 x
* 10/0.5 had a Vdsat of 0.315 V and left saturation (review H5). 12 x 20/0.5
* a side (failure notes 85, 86) kept them in saturation, but near its edge
* at x >= +0.45 with fast devices at heat, where their output conductance,
* which grows with I0(1+x), loaded S1 most at the law's top. 12 x 24/0.6, at
* the same W/L and Vdsat, have a fifth less of it there (the law at ff_hot
* 1.41 against 1.46 dB, failure note 117); 18 x 20/0.5 had taken the
* bandwidth to 147 MHz at ss_hot through their drains (note 86).
XMcp outp gps ls vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=12 mult=12
XMcm outm gps ls vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=12 mult=12
* Master: 4 units of 24/0.6 fed Ib(1+x) by 4 units of gnp (XMfc). Its drain
* sits Ib(1+x)*Rps above its gate, so its Vsd is its Vsg less that drop, near
* the copies' Vsd (the diode's Vsg, ls - CM1) at x = +0.7. The wider master's
* Vsg is lower, so the drop is less than the 2.85 k of the 3 x 10/0.5 master:
* about 1.5 k (0.12 V at 77 uA). Chosen with Rfc below from sweeps of both
* (op bench, schematic, tt, ss_cold, ff_hot): a larger Rps moves S1's diode
* error at x = +0.7 down at every corner, and it is centred between tt and
* ss_cold (negative) and ff_hot (positive), where the copies' Vsd is least.
* XMfe (3 units of gnf, 7.5 uA) also hangs on ls, and XMfi feeds it (see
* R_LS above).
XMps gpsd gps ls vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4
XRps gpsd gps vss sky130_fd_pr__res_high_po w=0.69 l=2.0 mult=1
* XMfc's drain sits Ib(1+x)*Rfc under gps, so at x = +0.7 it runs nearer the
* tail's Vds (0.22 V): the tail and its opposing steering current then err
* alike and cancel in the diode. The wider master's lower Vsg lifts gps, so
* the drop grows from 1.6 k to about 2.5 k (0.19 V at 77 uA; XMfc keeps
* 115 mV over Vdsat at ss_cold, x = +0.7).
XRfc gps gpsf vss sky130_fd_pr__res_high_po w=0.69 l=4.2 mult=1
XMfc gpsf gnp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* XMfi: the level shift's feed from vdd, 11 units of gpm (see R_LS above).
XMfi ls gpm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=11 mult=11
XMfe ls gnf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
* No estimated wire loads: the cell is drawn (layout/badge_core.py), and its
* extracted netlist carries the real wiring wherever the core is simulated.
.ends badge_gcn
