* badge_ctl: CTL, the class-A current amplifier that turns the control
* voltage into the gain cells' currents, with the masters of every copy.
*
* x = (ctlp - ctln)/VFS, VFS = 1.0 V. Each pin is divided 2:1 onto v12
* (1.2 V) by matched res_high_po (review R6), so the gates ap/am sit at
* 1.05 V +- 0.175 V. Each gate drives a flipped voltage follower (M1 with a
* fixed Ib, M2 closing the local loop through a level-shifting follower Mf),
* so sp - sm = ap - am exactly (review R7) and Rdeg carries Ib*x when
* Ib*Rdeg = 0.5 V. Then M2 carries Ib(1-x) on the p side and Ib(1+x) on the
* m side. Ib comes from iref, a bandgap over the same poly, so Ib*Rdeg holds
* at every corner.
*
* Outputs (gates of masters; copies in badge_gcn and badge_gcp):
*   gnp  NMOS, Ib(1+x) per 4 units of 4/0.5     gnm  NMOS, Ib(1-x) per 4 units
*   ibc  NMOS, 2.5 uA per unit of 2/1 (fixed)    gpf  PMOS, 2.5 uA per unit of 4/1
*   gpt  PMOS on vdd, Ib(1+x) per 3 units of 20/0.5
*   gpm  PMOS on vdd, Ib(1-x) per 3 units of 20/0.5
* The masters of the copies that stand on LS1 and LS2 stand on those nodes
* themselves, in badge_gcn and badge_gcp (review R1).
* itr sinks 30 uA for the trim DAC's reference.
*
* Units: m = N copies of a unit carry N times its current and share one
* mismatch draw; mult = N scales that draw by 1/sqrt(N), as N devices would.
.subckt badge_ctl vdd vss ctlp ctln v12 ibc itr gnp gnm gpt gpm gpf
* ---- fixed bias from ibc (20 uA sourced in by badge_bias)
* (ibc is also the fixed NMOS gate, gnf of the cells' comments)
XMnr ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
* PMOS reference 20 uA: 8 NMOS units into 8 PMOS units of 4/1 (gm/ID about 13,
* so the Ib sources keep saturation with 0.3 V across them)
XMnp gpf ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
XMpr gpf gpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
* trim reference: 30 uA sunk from the trim DAC's PMOS diode (12 units). It
* follows iref, as S2's diode current at x = +0.7 does, so the span tracks the
* diode's gm (review R9): about +-345 mV at the output at tt (trim bench);
* 8 units gave 235 mV.
XMtr itr ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 mult=12
* ---- 2:1 dividers onto v12: 40 k + 40 k a pin (res_high_po, 1 um wide);
* their current into the pins depends on the control CM only (7.5 uA at 0.9 V)
XRap ctlp ap vss sky130_fd_pr__res_high_po w=1 l=120 mult=1
XRbp ap v12 vss sky130_fd_pr__res_high_po w=1 l=120 mult=1
XRam ctln am vss sky130_fd_pr__res_high_po w=1 l=120 mult=1
XRbm am v12 vss sky130_fd_pr__res_high_po w=1 l=120 mult=1
* ---- flipped voltage followers, one a side
* M1: lvt, fixed Ib = 50 uA, gm/ID about 16 so that Vgs stays near 0.6 V and
* sp keeps M2 in saturation at the low end of ap.
XM1p dp ap sp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=22 ps=22
XM1m dm am sm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=22 ps=22
* Ib = 50 uA into each drain: 20 units of gpf.
XMbp dp gpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20
XMbm dm gpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20
* Level-shifting follower: lifts dp a Vgs above M2's gate, so M1 keeps its
* Vds at the top of ap (the plain FVF would leave M1 in triode there).
XMfp vdd dp gnm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfm vdd dm gnp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Follower bias 40 uA (16 units): its 1/gm against the 0.7 pF of every copy's
* gate on gnp/gnm is the loop's second pole, kept near 200 MHz.
XMfbp gnm ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
XMfbm gnp ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
* M2: 4 units of 4/0.5, the masters gnm (p side, Ib(1-x)) and gnp (m side).
XM2p sp gnm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XM2m sm gnp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* Degeneration: Ib*Rdeg = 0.5 V, Rdeg = 10.2 k (res_high_po 1 um wide, whose
* effective width is about 0.84 um: 25.5 um long).
XRdeg sp sm vss sky130_fd_pr__res_high_po w=1 l=25.5 mult=1
* Loop compensation: the follower's output carries every copy's gate; the
* drain node dp is made the dominant pole.
XCcp dp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mult=1
XCcm dm vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mult=1
* ---- PMOS masters on vdd for S2's tail (1+x) and sources (1-x)
XMfa gpt gnp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMpt gpt gpt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=3 mult=3
XMfb gpm gnm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMpm gpm gpm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=3 mult=3
* Estimated wire loads (go once the cell is drawn and extracted).
Cw_gnp gnp vss 10f
Cw_gnm gnm vss 10f
Cw_gpt gpt vss 10f
Cw_gpm gpm vss 10f
.ends badge_ctl
