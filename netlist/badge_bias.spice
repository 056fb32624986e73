* badge_bias: reference mirrors and levels of BADGE.
*
* iref (20 uA into the pin; a bandgap voltage over res_high_po on the chip,
* so it follows 1/R of that poly) -> NMOS diode -> NMOS copies -> lvt PMOS
* diode -> PMOS copies: ibc and ibo (20 uA each, sourced into the NMOS diodes
* of the core and of OUT), the level branch, the v12 buffer's helper and the
* bias_ok detector.
* Levels: the level branch drives its 20 uA copy into 6 x 10 kohm of
* res_high_po, matched (same unit) to the chip's reference resistor: vr12 =
* 1.2 V and the tap 5 units up, v10 = 1.0 V, both I*R and so steady over
* corners. v10 takes the tap directly (gate load only, 8.3 kohm source). v12
* must source 7.5 uA into CTL's dividers: a 5-transistor unity-gain buffer
* (single stage, stable into its 0.5 pF) holds it at vr12; a 7.5 uA PMOS
* copy feeds the dividers' nominal current so that the buffer only trims the
* difference (1.3 uA at ss_hot, where iref is 0.83 times).
* en (own inverters): en = 0 pulls the NMOS gate line (the iref pin) to vss,
* which then sinks iref, and pulls the PMOS gate line to vdd: every copy is
* off, v12 and v10 fall, bias_ok is low.
* bias_ok: a 10 uA PMOS copy against an always-on weak NMOS sink (about
* 1.8 uA at tt); the node goes high once the mirrored current flows, and two
* inverters drive the pin. No self-biased loop: nothing needs a start-up.
* Total about 0.13 mA at tt (0.11 mA of it in ibc, ibo and the level branch).
*
.subckt badge_bias vdd vss iref en bias_ok ibc ibo v12 v10
*
* --- en buffered by own inverters: enb (= NOT en), enp (= en).
XMe1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMe2n enp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe2p enp enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
*
* --- NMOS side. Diode on the iref pin: 8/4 (Vgs about 0.85 V at tt); L = 4
* because its copy into the PMOS diode sits at Vds = 0.9-1.2 V against the
* diode's 0.85 V (at L = 2 that made the copies 2-3% high). Pull-down: 1/0.15 with the full supply on its gate sinks iref at
* a few mV when en = 0.
XMn1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMnpd iref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Copy 1:1 into the PMOS diode.
XMn2 pg iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* Copy 1:1: tail of the v12 buffer (20 uA).
XMn3 otail iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
*
* --- PMOS side, lvt, 72/3 at 0.28 uA/um: Vsg 0.65 V at tt, 0.82 V at
* ss_cold, so the diode's Vsd stays near the level branch's (vdd - 1.2 V =
* 0.5-0.7 V) and that copy keeps Vsd - Vdsat >= 0.3 V at 1.7 V. (16/2 at
* 1.25 uA/um left Vsg at 0.93 V, ss_cold, and the level branch 2.7% low.)
* About 8 pF of gates on pg: it settles in about 0.3 us from en. Pull-up 2/0.15 holds
* the gate line at vdd when en = 0.
XMp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=3 nf=6 ad=10.4 as=13.9 pd=1.74 ps=26.3
XMppu pg enp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_pg pg vss 5f     $ estimated wire load
* Outputs ibc and ibo: 20 uA each (separate devices, drawn apart).
XMpbc ibc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=3 nf=6 ad=10.4 as=13.9 pd=1.74 ps=26.3
XMpbo ibo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=3 nf=6 ad=10.4 as=13.9 pd=1.74 ps=26.3
* Level branch: 20 uA into the 60 kohm string.
XMplv vr12 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=3 nf=6 ad=10.4 as=13.9 pd=1.74 ps=26.3
* Helper: 7.5 uA (3/8 of 20 uA: W 27 of 72) into v12, the dividers' nominal.
XMphl v12 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=3 nf=3 ad=5.22 as=5.22 pd=10.2 ps=10.2
* bias_ok detector copy: 10 uA (W 36 of 72); it carries only the detector's
* weak sink current (about 2 uA) once okn is high.
XMpok okn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=3 nf=4 ad=5.22 as=7.83 pd=1.16 ps=19.7
*
* --- Level string: 6 units of 10.0 kohm (res_high_po 1 um wide, 29.6 um
* long, the same unit as the chip's reference resistor), vr12 at the top,
* v10 five units up from vss.
XR1 vr12 v10 vss sky130_fd_pr__res_high_po w=1 l=29.6
XR2 v10 r2 vss sky130_fd_pr__res_high_po w=1 l=29.6
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=29.6
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=1 l=29.6
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=1 l=29.6
XR6 r5 vss vss sky130_fd_pr__res_high_po w=1 l=29.6
* v10 decoupling: 0.5 pF holds it while S1's gates are switched onto it.
XCv10 v10 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
*
* --- v12 buffer: NMOS pair 16/1 at 10 uA each (near weak inversion, gm
* about 0.2 mS; Vgs about 0.7 V, so the tail keeps 0.4 V at 1.2 V in), lvt
* PMOS mirror 12/1 (Vsg about 0.6 V: its diode side sits near 1.1 V, the
* output at 1.2 V). Unity gain: the output drives Mob's gate. Output
* resistance about 1/gm = 5 kohm: 1.3 uA of helper error moves v12 by about
* 7 mV. 0.5 pF on v12: GBW about 60 MHz, the mirror pole above 300 MHz.
XMoa od vr12 otail vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.2
XMob v12 v12 otail vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.2
XMoc od od vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
XMod v12 od vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
XCv12 v12 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Cw_od od vss 2f       $ estimated wire load
Cw_otail otail vss 2f $ estimated wire load
*
* --- bias_ok: weak always-on sink, four 0.42/8 in series (1.8 uA at tt,
* 1.0 uA at ss_hot, 3.1 uA at ff_cold; narrow devices are strong here, and
* 0.42/20 hits a model bin that fails at ss) against the 10 uA copy: okn
* near vdd once the copy flows (then only the sink's current flows), near
* vss without it. The detector trips at 20-30% of the nominal current.
XMokw1 okn vdd okw1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMokw2 okw1 vdd okw2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMokw3 okw2 vdd okw3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMokw4 okw3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMok1n okb okn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMok1p okb okn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMok2n bias_ok okb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMok2p bias_ok okb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends badge_bias
