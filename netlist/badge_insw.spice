* badge_insw: the input switches of BADGE (review R10).
*
* Signal mode (cal = 0): a series transmission gate of lvt devices joins
* inp to gp and inm to gm (S1's gates, 50-80 fF each, no DC current).
* Calibration (cal = 1): the series gates open and a shunt transmission gate
* a side ties gp and gm to v10 (1.0 V from badge_bias, gate load only), so S1
* sees a true zero whatever the source does.
* At 1.0 V CM the NMOS of a gate is nearly off at ss_cold 1.7 V (Vgs 0.7 V
* against an lvt Vt of about 0.75 V with body effect: 31 kohm per 10 um), so
* the lvt PMOS carries the on-conductance: 1.9 kohm per 10 um at 0.95 V,
* 1.5 kohm at 1.0 V, ss_cold. The NMOS helps at tt/ff and at lower inputs.
* Off isolation: an off series gate (lvt PMOS at Vsg = -0.7 V, NMOS at
* Vgs = -1 V) against a shunt of about 100 ohm: 5 mV of input difference
* moves gp - gm by under 0.001 uV at DC in the insw bench, every corner.
*
.subckt badge_insw vdd vss inp inm gp gm v10 cal
*
* --- cal buffered by own inverters: a small first stage (the logic sees one
* 1 um gate pair), then calp (= cal) and caln (= NOT cal), each driving about
* 0.6 pF of switch gates with edges under 1 ns.
XMi1n cal0 cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi1p cal0 cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n calp cal0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi2p calp cal0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMi3n caln calp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi3p caln calp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_cal0 cal0 vss 2f     $ estimated wire load
Cw_calp calp vss 10f    $ estimated wire load
Cw_caln caln vss 10f    $ estimated wire load
*
* --- Series gates, on while cal = 0 (NMOS gate caln high, PMOS gate calp
* low). PMOS 200/0.35 (lvt minimum L): 95 ohm at 0.95 V input, ss_cold; with
* the NMOS about 92 ohm, inside the 100 ohm aim. NMOS 20/0.15: 165 ohm alone
* at 0.95 V tt, little extra load. Their channel charge (about 0.3 pF a side
* when on) adds to gp; with 100 ohm + 100 ohm it is a pole above 1.5 GHz.
XMsnp gp caln inp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.2
XMspp gp calp inp vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=5.8 ps=26.4
XMsnm gm caln inm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.2
XMspm gm calp inm vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=5.8 ps=26.4
*
* --- Shunt gates to v10, on while cal = 1 (NMOS gate calp high, PMOS gate
* caln low). At exactly 1.0 V the PMOS needs 160/0.35 for about 92 ohm at
* ss_cold. Off in signal mode, they add only their junctions and overlap
* (about 60 fF) to gp.
XMhnp gp calp v10 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.2
XMhpp gp caln v10 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=4.64 ps=25.2
XMhnm gm calp v10 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.2
XMhpm gm caln v10 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=4.64 ps=25.2
Cw_gp gp vss 5f     $ estimated wire load
Cw_gm gm vss 5f     $ estimated wire load
.ends badge_insw
