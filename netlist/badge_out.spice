* badge_out: BADGE output stage (OUT), fixed gain 8-10 (18-20 dB).
*
* Cascoded NMOS input pair, source-degenerated between two tail sinks; PMOS
* current-source loads whose gates (pg) the common-mode loop drives; res_high_po
* loads RL from each output to a centre tap that senses the output common mode;
* a 5-transistor error amplifier compares the tap with vocm (output cmo; badge
* joins cmo and pg).
* Polarity: outp - outm = +A (inp - inm); the pair device gated by inp drains on outm.
*
* Gain A = Gm (RL || ro_load), Gm = gm / (1 + gm RS/2): gm about 19 mS at 1.08 mA a
* side (gm/ID about 17), RS 36.4 ohm, so Gm about 14 mS; RL 1.12 kohm || ro_load
* about 5.5 kohm, so A about 10 (19.4 dB at x = +0.7 at ss_hot, ac bench's
* stage_out_db). The degeneration (gm RS/2 about 0.35) makes A lean on the poly ratio
* RL/RS and cuts the spread of gm over corners; it also lowers HD3, and the wide
* pair's low Vgs gives the tails their headroom. HD3 is set by vod / (2 I RL).
* The gain of 10 leaves S2's diodes +-21 mV a side at 0.8 Vppd (m of S2's diode
* 0.23-0.27, review R3); with RS 63 ohm at this current it was 0.32 at ss_cold.
* Output pole 1/(2 pi (RL || ro_load) Cout): Cout = 0.4 pF pin + about 0.1 pF of
* own drains and wiring; RL is +21% at ss_hot (poly high and hot), where the
* ac bench shows OUT's own pole at 317 MHz. The current (1.08 mA a side) is
* set by that pole: with RL and RS scaled to it at fixed densities, the gain,
* Vdsat and I*RL (so HD3) stay, and the pole carries the whole IP's bandwidth
* at ss_hot with the input CM at 0.95 V, the pin table's low end (151.9 MHz,
* ac bench; failure note 120).
* CM loop: error amplifier (gm about 80 uS into cmo = pg, about 1 pF of load gates
* plus CC) then the loads (2 x gm about 10 mS into the outputs' CM node). CC from
* cmo to the tap adds a zero at gm_ea / CC that keeps the phase near -105 degrees
* at the crossing (about 200 MHz; 70-77 degrees of margin over the corners). The
* tap is a differential virtual ground, so CC loads only the common mode.
* Bias: ibo (20 uA sourced in) into MB0; each tail is 63 x MB0 in width (about
* 1.08 mA at tt at the tails' low Vds; the IP's power at tt is 7.97 mW against
* the 8 mW design ceiling, power bench), the error amplifier's tail a half. The cascode
* gate rides on the tail nodes: a 20 uA source from ibo (MRP, through MNB and
* MPB) feeds a cascode replica diode (MCD, 1/50 of a cascode) and two 20.4 kohm
* resistors, one to each tail, so the pair keeps Vds = 10 uA x 20.4 kohm, about
* 0.2 V, whatever the input common mode; ibo follows 1/R of the same poly, so
* I R holds over corners.
* Headroom limit: the tails sit at (input CM - Vgs of the pair), so at ss_cold they
* need an input CM of about 0.9 V or more for 50 mV over Vdsat (0.85 V gives 25 mV).
* With mismatch CM2 and the pair's Vgs move, so the pair and the tails run at
* a low density (the pair 170 um a side at 1.08 mA, the tails 630 um): Vgs
* and the tails' Vdsat low (failure notes 80, 82).
*
* Ports: vdd vss, inp inm (from S2, CM 0.75-0.95 V), outp outm (0.4 pF each),
* vocm (0.9 V, gate only), ibo (20 uA in), cmo (error amplifier out), pg (load gates).

.subckt badge_out vdd vss inp inm outp outm vocm ibo cmo pg

* --- bias: ibo diode and tail mirrors (nfet_01v8 L = 0.3, gm/ID about 18) ---
* diode at 20 uA, W 10 um; the tails keep its density (2 uA/um, Vdsat about 0.075 V)
XMB0 ibo ibo vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
* two tails, one a side, 63 x MB0 in width (630 um in 42
* fingers of 15 um): 1.08 mA each at Vds of about 0.18 V
* (the short device loses about 20% against MB0 at 0.7 V); the tail nodes sit at
* input CM - Vgs(pair), about 0.15-0.2 V at 0.85 V in
XMTP tailp ibo vss vss sky130_fd_pr__nfet_01v8 w=630 l=0.3 nf=42 ad=93.48 as=93.48 pd=660.5 ps=660.5 m=1
XMTM tailm ibo vss vss sky130_fd_pr__nfet_01v8 w=630 l=0.3 nf=42 ad=93.48 as=93.48 pd=660.5 ps=660.5 m=1
* error amplifier tail, 0.5 x MB0 = 10 uA (about 8 uA at its Vds)
XMET etail ibo vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1

* --- input pair: nfet_01v8_lvt L = 0.15, 1.08 mA a side at gm/ID about 17 ---
* wide and short: Vgs about 0.65 V at tt (tail headroom), about 125 fF of gate on
* S2's node (S2's own pole 356 MHz at ss_hot, ac bench, input CM 0.95 V), 17
* fingers of 10 um; separate instances so that mismatch is
* drawn for each
XM1 xm inp tailp vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=17 ad=24.65 as=28.76 pd=175.0 ps=204.1 m=1
XM2 xp inm tailm vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=17 ad=24.65 as=28.76 pd=175.0 ps=204.1 m=1
* degeneration RS between the sources, 36.4 ohm: twelve res_high_po of 436 ohm in
* parallel, each at the fitted width 5.73 um and 6.41 um long (heads 13 %; the
* former five 2 x 0.71 um pieces were half head, which has its own corner and
* no tc); no DC current flows in it
XRS1 tailp tailm vss sky130_fd_pr__res_high_po w=5.73 l=6.41
XRS2 tailp tailm vss sky130_fd_pr__res_high_po w=5.73 l=6.41
XRS3 tailp tailm vss sky130_fd_pr__res_high_po w=5.73 l=6.41
XRS4 tailp tailm vss sky130_fd_pr__res_high_po w=5.73 l=6.41
XRS5 tailp tailm vss sky130_fd_pr__res_high_po w=5.73 l=6.41
XRS6 tailp tailm vss sky130_fd_pr__res_high_po w=5.73 l=6.41
XRS7 tailp tailm vss sky130_fd_pr__res_high_po w=5.73 l=6.41
XRS8 tailp tailm vss sky130_fd_pr__res_high_po w=5.73 l=6.41
XRS9 tailp tailm vss sky130_fd_pr__res_high_po w=5.73 l=6.41
XRS10 tailp tailm vss sky130_fd_pr__res_high_po w=5.73 l=6.41
XRS11 tailp tailm vss sky130_fd_pr__res_high_po w=5.73 l=6.41
XRS12 tailp tailm vss sky130_fd_pr__res_high_po w=5.73 l=6.41
* --- cascodes: keep the pair's Cgd off Miller multiplication (review R3, R4) ---
* nfet_01v8_lvt L = 0.15, W 55 in 11 fingers of 5 um: Vdsat about 0.13 V, drain about
* 28 fF on each output. Fingers of 5.5 um fall in another of the kit's width
* bins, whose Vdsat is 13 mV higher (failure note 120): every device here is
* drawn in fingers of the width it was sized at
XM3 outm vcas xm vss sky130_fd_pr__nfet_01v8_lvt w=55 l=0.15 nf=11 ad=7.975 as=9.57 pd=58.2 ps=69.8 m=1
XM4 outp vcas xp vss sky130_fd_pr__nfet_01v8_lvt w=55 l=0.15 nf=11 ad=7.975 as=9.57 pd=58.2 ps=69.8 m=1

* --- cascode bias that follows the tail nodes ---
* cascode-bias source: 20 uA from ibo through its own PMOS mirror (MNB into
* the diode MPB, copied by MRP; 12/0.5 each, Vdsat about 0.2 V, so that MRP
* keeps its Vsd at ss_hot when the tails ride high at x = -0.7: at 3/0.5 its
* Vdsat was 0.38 V and its margin -77 mV). It must not hang on pg: at power-up the
* output CM starts high, the CM loop drives pg to vdd, and a source on pg
* would then leave the cascodes and the pair off for good (startup bench).
XMNB pb ibo vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=14.58 ps=29.16 m=1
XMRP vcas pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=14.58 ps=29.16 m=1
* cascode replica diode, 1/50 of a cascode at the same density: its Vgs cancels the cascodes'
XMCD vcas vcas vsh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* 20.4 kohm to each tail (fitted width 0.69 x 42.2 um, heads 2 %; 10 uA each,
* the same into both sides; 19.9 k left the pair 48 mV over Vdsat at ff_hot,
* x = -0.7, code 0, where the cascodes keep 56 mV with 20.4 k, failure note
* 100): 10 uA x 20.4 k (23.4 k left the cascodes 43 mV over
* Vdsat at ss_hot, x = -0.7, trim code 0; 21.4 k with the wider pair left a
* cascode 40.8 mV in a mismatch sample at tt, x = +0.7, code 63, as the
* cascodes' sources ride up with the tails; the pair keeps 65.7 mV at ss_hot,
* x = -0.7, code 0),
* about 0.23 V = Vds of the pair (Vdsat about 0.11-0.17 V); the rest of the stack
* below the lowest output (0.7 V) goes to the cascode
XRSHP vsh tailp vss sky130_fd_pr__res_high_po w=0.69 l=42.2
XRSHM vsh tailm vss sky130_fd_pr__res_high_po w=0.69 l=42.2

* --- PMOS loads: pfet_01v8_lvt L = 0.5, 1.08 mA at gm/ID about 6 ---
* lvt so the gate (pg) sits at about 0.7-1.1 V, inside the error amplifier's output range;
* Vdsat about 0.35 V, so Vsd >= 0.6 V (ss_cold 1.7 V, output at 1.1 V) keeps them
* clear of the saturation edge, whose bend added HD3 at L = 1; ro about 5.5 kohm
XMP1 outm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=165 l=0.5 nf=11 ad=23.93 as=28.71 pd=168.2 ps=201.9 m=1
XMP2 outp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=165 l=0.5 nf=11 ad=23.93 as=28.71 pd=168.2 ps=201.9 m=1

* --- load resistors RL = 1.12 kohm each to the centre tap (res_high_po at the
* fitted width 2.85 um): 345.8/(w+0.156) head + 325 (l+0.247)/w body = 115 + 1003
* ohm (heads 10 %), so RL/RS is a ratio of bodies
XRL1 outp tap vss sky130_fd_pr__res_high_po w=2.85 l=8.55
XRL2 outm tap vss sky130_fd_pr__res_high_po w=2.85 l=8.55

* --- CM error amplifier: 5 transistors, tap on the non-inverting side ---
* tap up -> MEA1 more current -> MEP1/MEP2 mirror more -> cmo up -> loads less -> outputs down
* lvt NMOS pair in weak inversion (about 4 uA each, gm/ID about 20): its tail keeps
* about 0.2 V at ss_cold
XMEA1 ed tap etail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMEA2 cmo vocm etail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* mirror near the loads' density (about 4 uA in W/L = 0.75/0.5 against 1.08 mA in
* 165/0.5): at balance cmo = vdd - Vsg(load), so the loop starts near its operating point
XMEP1 ed ed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.5 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=1
XMEP2 cmo ed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.5 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=1
* CM loop capacitor, about 0.5 pF (MIM, 2 fF/um2), cmo to tap
XCC cmo tap sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* --- estimated wire loads ---
Cw_outp outp vss 8f $ estimated wire load
Cw_outm outm vss 8f $ estimated wire load
Cw_xp xp vss 3f $ estimated wire load
Cw_xm xm vss 3f $ estimated wire load
Cw_tailp tailp vss 3f $ estimated wire load
Cw_tailm tailm vss 3f $ estimated wire load
Cw_tap tap vss 3f $ estimated wire load
Cw_cmo cmo vss 3f $ estimated wire load
Cw_pb pb vss 2f $ estimated wire load

.ends badge_out
