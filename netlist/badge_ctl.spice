* badge_ctl: CTL, the class-A current amplifier that turns the control
* voltage into the gain cells' currents, with the masters of every copy.
*
* x = (ctlp - ctln)/VFS, VFS = 1.0 V. Each pin is divided 2:1 onto v12
* (1.2 V) by matched res_high_po (review R6), so the gates ap/am sit at
* 1.05 V +- 0.175 V. Each gate drives a flipped voltage follower (M1 with a
* fixed Ib, M2 closing the local loop through a level-shifting follower Mf),
* so sp - sm = ap - am (review R7) and Rdeg carries Ib*x when Ib*Rdeg is
* (ap - am)/x, 0.48 V here (see Rdeg). Then M2 carries Ib(1-x) on the p side
* and Ib(1+x) on the m side. Ib comes from iref, a bandgap over the same poly,
* so Ib*Rdeg holds at every corner: x = 0.69-0.75 at Vd = 0.7 V over the four
* corners (op bench; the high end at ss_cold, where Ib is 5 % low). At
* |Vd| = 1.0 V one half carries Ib(1-|x|) = 0 by definition and its loop rails.
*
* Outputs (gates of masters; copies in badge_gcn and badge_gcp):
*   gnp  NMOS, Ib(1+x) per 4 units of 4/0.5     gnm  NMOS, Ib(1-x) per 4 units
*   ibc  NMOS, 2.5 uA per unit of 2/1 (fixed)    gpf  PMOS, 2.5 uA per unit of 4/1
*   gpt  Ib(1+x) sunk (XMfa) from the drain side of S2's tail-replica loop,
*        whose gate side (gptg, in badge_gcp; joined to gpt in badge) is the
*        PMOS gate on vdd, Ib(1+x) per 3 units of 20/0.5
*   gpm  PMOS on vdd, Ib(1-x) per 3 units of 20/0.5
*   dp, dm    the followers' loops' drain sides: M1's drain, its Ib source
*        and its capacitor Cc; dpg, dmg their gate sides, the gates of the
*        level-shifting followers Mfp and Mfm. Each pair is one net in use:
*        badge joins them outside the core, and badge_loops brings both out,
*        so that the stab bench opens each loop at its follower's gate.
* The masters of the copies that stand on LS1 and LS2 stand on those nodes
* themselves, in badge_gcn and badge_gcp (review R1).
* itr sinks 13 units of ibc's 2.5 uA for the trim DAC's reference:
* 33.6 uA at tt (op bench, opset line: `signoff sim signoff/badge.toml op --corner tt`, the same at every x).
*
* Units: m = N copies of a unit carry N times its current and share one
* mismatch draw; mult = N scales that draw by 1/sqrt(N), as N devices would.
.subckt badge_ctl vdd vss ctlp ctln v12 ibc itr gnp gnm gpt gpm gpf dp dpg dm dmg
* ---- fixed bias from ibc (20 uA sourced in by badge_bias)
* (ibc is also the fixed NMOS gate, gnf of the cells' comments)
XMnr ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
* PMOS reference 20 uA: 8 NMOS units into 8 PMOS units of 4/1 (gm/ID about 13,
* so the Ib sources keep saturation with 0.3 V across them). The master's
* drain sits 20 uA * Rpr = 0.55 V above its gate (two pieces of 13.8 k; iref
* follows 1/R of the same poly, so the drop holds at every corner): its Vsd
* is its Vsg less 0.55 V, 0.4-0.6 V, near the Vsd of its copies (the Ib
* sources at 0.2-0.5 V, S2's floors at 0.7 V) instead of 1.0-1.2 V, where
* the Ib sources gave 8 % less than 2.5x at ss_cold.
XMnp gpf ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
XMpr gpfd gpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
XRpr1 gpfd gpfm vss sky130_fd_pr__res_high_po w=0.69 l=28.03 mult=1
XRpr2 gpfm gpf vss sky130_fd_pr__res_high_po w=0.69 l=28.03 mult=1
* trim reference: 13 units (33.6 uA at tt, op bench) sunk from the trim DAC's PMOS diode. It
* follows iref, as S2's diode current at x = +0.7 does, so the span tracks the
* diode's gm (review R9). 8 units gave 235 mV; 12 units 307 mV at ss_cold and
* ff_cold with S2's diode at 0.74*I0 (f2 = 4/9); 13 units 332-355 mV; 14 units
* 357 mV but a DNL of 0.22 LSB at ss_hot (trim bench).
XMtr itr ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=13 mult=13
* ---- 2:1 dividers onto v12: 40 k + 40 k a pin; their current into the pins
* depends on the control CM only (7.5 uA at 0.9 V). Each 40 k is three
* straight pieces of res_high_po at a fitted width, 0.69 x 27.15 um, 13.3 k
* each (heads 3 %), one instance a piece as drawn; all twelve are alike, so
* the ratio is 1:1 whatever the heads do.
XRap1 ctlp ap1 vss sky130_fd_pr__res_high_po w=0.69 l=27.15 mult=1
XRap2 ap1 ap2 vss sky130_fd_pr__res_high_po w=0.69 l=27.15 mult=1
XRap3 ap2 ap vss sky130_fd_pr__res_high_po w=0.69 l=27.15 mult=1
XRbp1 ap bp1 vss sky130_fd_pr__res_high_po w=0.69 l=27.15 mult=1
XRbp2 bp1 bp2 vss sky130_fd_pr__res_high_po w=0.69 l=27.15 mult=1
XRbp3 bp2 v12 vss sky130_fd_pr__res_high_po w=0.69 l=27.15 mult=1
XRam1 ctln am1 vss sky130_fd_pr__res_high_po w=0.69 l=27.15 mult=1
XRam2 am1 am2 vss sky130_fd_pr__res_high_po w=0.69 l=27.15 mult=1
XRam3 am2 am vss sky130_fd_pr__res_high_po w=0.69 l=27.15 mult=1
XRbm1 am bm1 vss sky130_fd_pr__res_high_po w=0.69 l=27.15 mult=1
XRbm2 bm1 bm2 vss sky130_fd_pr__res_high_po w=0.69 l=27.15 mult=1
XRbm3 bm2 v12 vss sky130_fd_pr__res_high_po w=0.69 l=27.15 mult=1
* ---- flipped voltage followers, one a side
* M1: lvt, fixed Ib = 50 uA, gm/ID about 16 so that Vgs stays near 0.6 V and
* sp keeps M2 in saturation at the low end of ap. Each M1 stands in its own
* isolated p-well (deep n-well, bulk tied to its source): sp and sm move
* +-0.17 V apart, and with the bulk on vss the body effect took 48 mV of that
* from Rdeg at x = 0.7 (x 0.65-0.73 over the corners, review R7); with
* it gone x is 0.69-0.75 (op bench). Layout: each M1 in its own deep n-well.
XM1p dp ap sp sp sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=22 ps=22
XM1m dm am sm sm sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=22 ps=22
* Ib = 50 uA into each drain: 20 units of gpf.
XMbp dp gpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20
XMbm dm gpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20
* Level-shifting follower: lifts dp a Vgs above M2's gate, so M1 keeps its
* Vds at the top of ap (the plain FVF would leave M1 in triode there). Wide
* (64/0.5, 0.6 uA/um, weak inversion) so that its Vgs, with body effect, is
* 0.69 V at ss_cold, not the 0.75 V of a 16 um device, which left the Ib
* source XMbm 0.146 V (33 mV over Vdsat) at x = +0.7 (review F2).
XMfp vdd dpg gnm vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=4 ad=9.28 as=9.28 pd=72 ps=72
XMfm vdd dmg gnp vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=4 ad=9.28 as=9.28 pd=72 ps=72
* Follower bias 40 uA (16 units) on gnm, 60 uA (24 units) on gnp: its 1/gm
* against every copy's gate on the node is the loop's second pole. gnp
* carries 36 units (S1's tail and its steering master's feed, XMfa, M2m)
* against gnm's 32.
XMfbp gnm ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
XMfbm gnp ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24 mult=24
* M2: 4 units of 4/0.5, the masters gnm (p side, Ib(1-x)) and gnp (m side).
XM2p sp gnm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XM2m sm gnp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* Degeneration: Rdeg = 9.36 k, two straight pieces of res_high_po at a fitted
* width, 1.41 x 19.12 um (4.68 k each, heads 5 %). The dividers put
* 0.34 V on ap - am at Vd = 0.7 V (40 k against the AGC's 1 k), and M1's
* Vgs is the same on both sides (no body effect, below), so Rdeg carries
* 0.34 V / Rdeg: Ib*Rdeg = 0.48 V (Ib = 51 uA at tt) makes x = 0.70 there.
XRdeg1 sp sd vss sky130_fd_pr__res_high_po w=1.41 l=19.12 mult=1
XRdeg2 sd sm vss sky130_fd_pr__res_high_po w=1.41 l=19.12 mult=1
* Loop compensation: the follower's output carries every copy's gate, so
* the drain node dp (dm) is made the dominant pole, and the loop crosses over
* below the follower's pole on gnm (gnp): MIM 28.5 x 17 um, about 0.98 pF
* (17 x 17 gave 40.7 deg at ff_cold). Loop gain by double injection between
* dp and dpg (dm and dmg), stab bench (`signoff sim signoff/badge.toml stab
* --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, extracted core, the tree of
* failure note 117): least 57.2 deg at ff_cold, p side at x = -0.7, and
* 59.4-61.7 deg there at the other corners; the m side at x = +0.7
* 62.0-66.9 deg. 17 x 17 um had been judged with gnp carrying 74 units,
* before failure note 115 took XMfd off it.
XCcp dp vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=17 mult=1
XCcm dm vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=17 mult=1
* ---- S2's tail master (1+x) and its sources' master (1-x), on vdd
* XMfa sinks Ib(1+x) from gpt; the master it feeds (XMpt) stands in badge_gcp
* on a replica of S2's tail node (review F1).
XMfa gpt gnp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* XMpm: master of S2's sources I0(1-x), whose Vsd is vdd - CM2 (0.72-0.82 V
* at x = -0.7 over the corners) against the master's Vsg (0.9-1.2 V). Its
* drain sits Ib(1-x)*Rpm above its gate (3.8 k, 0.69 x 6.95 um: 0.3 V at
* 79 uA, x = -0.7, where the sources carry most of the diode's current):
* its Vsd is then 0.59 V at ff_hot, 0.76 V at tt and 0.89 V at ss_cold, and
* the sources' error at -0.7 spans those corners instead of lying at
* ff_hot, where 6.3 k (0.36 V) gave S2's diode +14.8 % there (failure note
* 99). On vdd without the drop they gave 5.5 % less than 3x at ss_cold.
XMfb gpm gnm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMpm gpmd gpm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=3 mult=3
XRpm gpmd gpm vss sky130_fd_pr__res_high_po w=0.69 l=6.95 mult=1
* No estimated wire loads: the cell is drawn (layout/badge_core.py), and its
* extracted netlist carries the real wiring wherever the core is simulated.
.ends badge_ctl
