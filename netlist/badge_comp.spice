* badge_comp: the calibration comparator of BADGE.
*
* inp/inm (outp/outm of badge_out, CM 0.9 V, 0.4 pF each) -> RC low-pass of
* about 15 MHz a side -> StrongARM latch -> inverters -> NOR SR latch ->
* inverter -> cmp.
* The latch evaluates while ck = clk AND cmpen is high and resets while it is
* low. cmpen, the logic's comparator clock enable, is high over a search
* step's decision edge alone (6 evaluations a calibration, none in the wait or
* in signal mode) and changes only while clk is low, so ck is whole clock
* phases. With cmpen = 0 the latch is held in reset and draws no current (no
* static path: the tail is off and every reset device only charges nodes to
* vdd).
* cmp = 1 when the filtered inp > inm; it changes only on a decision and holds
* through the reset phase (the SR latch sees 0/0 then).
* Polarity: M1 (gate fp, filtered inp) discharges node pn, which pulls xm down
* first; xm = 0 sets the SR latch (q = 1) and cmp = q.
*
.subckt badge_comp vdd vss inp inm clk cmpen cmp
*
* --- Input low-pass: R = 40 kohm a side; C = 85 fF MIM to vss + 30 fF MIM
* to ck + the pair's gate (about 60 fF in reset, 240 fF while it evaluates):
* tau 7 ns in reset and 14 ns in evaluation, about 15 MHz averaged over a
* clock cycle. 40 kohm is 15x the 0.4 pF pin load's 2.65 kohm at 150 MHz, so
* the filter hardly loads the VGA output (under 0.2 dB). No DC current flows
* in R, so its mismatch adds no offset. kT/C noise about 0.2 mV rms diff.
XRfp inp fp vss sky130_fd_pr__res_high_po w=0.5 l=59
XRfm inm fm vss sky130_fd_pr__res_high_po w=0.5 l=59
XCfp fp vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XCfm fm vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* Kickback cancellation: when ck rises the tail node falls by about
* Vcm - Vt (0.3 V) and pulls both gates down through the pair's Cgs, by 140
* mV at 0.7 V CM, ss_cold, which slowed the decision to 2.8 ns. 30 fF from
* ck (rising by vdd) puts back about that charge: 1.2 ns there. MIM mismatch
* (0.47%/sqrt(um2)) leaves about 0.3 mV sigma of differential kick.
XCkp fp ck sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCkm fm ck sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
*
* --- Clock gating: clk and cmpen each buffered by an own inverter (the pins
* see one small gate), ck = NOR(clkb, enb) = clk AND cmpen, then two inverters to
* drive the tail, the four reset gates and the two 30 fF kickback
* cancellation capacitors (about 100 fF).
XMic1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMic1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMic2n enb cmpen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMic2p enb cmpen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* NOR2: parallel NMOS, series PMOS (2x wider to match the pull-up).
XMnor1 ck1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnor2 ck1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnor3 nor_s enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMnor4 ck1 clkb nor_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMcb1n ck2 ck1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcb1p ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcb2n ck ck2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcb2p ck ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
Cw_ck1 ck1 vss 2f    $ estimated wire load
Cw_ck2 ck2 vss 2f    $ estimated wire load
Cw_ck ck vss 5f      $ estimated wire load
*
* --- StrongARM latch.
* Tail: W = 16 so that it stays in triode with the pair's sources near vss
* while it evaluates (about 0.5 mA peak at tt, only during the decision).
XM0 tail ck vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
* Input pair: nfet_01v8_lvt, so that it still decides in 2 ns at 0.7 V CM,
* ss_cold (standard Vt took 6 ns there). Its Avt is 5-6.4 mV.um here, so
* W*L = 30 um2 a device gives sigma(Vos) about 1.4 mV for the pair, inside
* the 2 mV budget with the latch's share. L = 0.75 is the shortest that keeps
* the gate area with fingers of 10 um. Separate instances: their mismatch is
* drawn apart.
XM1 pn fp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.75 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.7
XM2 pp fm tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.75 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.7
* Cross-coupled NMOS: lvt so that they turn on after a smaller fall of pn/pp
* (0.5 ns sooner at 0.7 V CM, ss_cold); L = 0.3 and 4 um for matching, their
* offset is divided by the pair's gain during integration.
XM3 xm xp pn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 xp xm pp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cross-coupled PMOS: standard Vt is fine, they regenerate with the full
* supply across them; 3/0.3 for matching and speed.
XM5 xm xp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM6 xp xm vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Reset devices: precharge xm, xp and the pair's drains pn, pp to vdd while
* ck is low (1 um is ample: 20 fF nodes within 25 ns).
XM7 xm ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 xp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 pn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 pp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_tail tail vss 3f   $ estimated wire load
Cw_pn pn vss 3f       $ estimated wire load
Cw_pp pp vss 3f       $ estimated wire load
Cw_xm xm vss 3f       $ estimated wire load
Cw_xp xp vss 3f       $ estimated wire load
*
* --- Inverters on xm and xp (equal, state-independent loads on the latch:
* NAND inputs load xm/xp by an amount that depends on the held state, which
* gave 2 mV of hysteresis), then a NOR SR latch: set = NOT xm, reset = NOT xp.
* q = NOR(rs, qb), qb = NOR(ss, q): xm = 0 gives ss = 1, qb = 0, q = 1.
XMis1n ss xm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMis1p ss xm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMis2n rs xp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMis2p rs xp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cw_ss ss vss 2f    $ estimated wire load
Cw_rs rs vss 2f    $ estimated wire load
* NOR2 gates: parallel NMOS 1 um, series PMOS 2 um.
XMa1 q rs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa2 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa3 na rs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa4 q qb na vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb1 qb ss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb3 nb ss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb4 qb q nb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_q q vss 2f      $ estimated wire load
Cw_qb qb vss 2f    $ estimated wire load
*
* --- Output inverter from qb, so cmp = q; a dummy inverter on q keeps the
* latch's two sides equally loaded. Sized to drive the logic's input
* (about 20 fF with wiring) in under 0.2 ns.
XMon cmp qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMop cmp qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn qd q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp qd q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends badge_comp
