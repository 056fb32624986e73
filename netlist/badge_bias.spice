* badge_bias: reference mirrors and levels of BADGE.
*
* iref (20 uA into the pin; a bandgap voltage over res_high_po on the chip,
* so it follows 1/R of that poly) -> NMOS diode -> NMOS copies -> lvt PMOS
* diode -> PMOS copies: ibc and ibo (20 uA each, sourced into the NMOS diodes
* of the core and of OUT) and the bias_ok detector. Every NMOS on the iref
* gate line stands on res_high_po, 10 kohm per 20 uA (0.2 V at every corner,
* since iref follows 1/R of the same poly): the degeneration cuts the copies'
* error from threshold mismatch and from unequal Vds.
* Levels: a level chain of its own (NMOS copy -> degenerated lvt PMOS diode
* -> degenerated PMOS copy) drives 20 uA into 6 x 10 kohm of res_high_po,
* matched (same unit) to the chip's reference resistor: vr12 = 1.2 V and the
* tap 5 units up, v10 = 1.0 V, both I*R and so steady over corners. The
* chain's diode stands under a cascode whose gate is one Vsg below v12, so
* the diode's drain sits at v12 = vr12, the copy's drain: master and copy at
* the same Vsd at every corner (failure note 52: the copy at 0.52 V against
* its diode's 0.82 V took 18 mV at ss_cold). v10 takes the tap directly (gate
* load only, 8.3 kohm source). v12 must source 7.5 uA into CTL's dividers: a
* two-stage buffer (NMOS pair, lvt PMOS mirror, lvt PMOS output device,
* Miller compensated) holds it at vr12; its mirror and output device sit at
* the same Vsg, so it has no systematic offset, and its loop gain (about
* 50 dB) takes up the load current's error (the old single-stage buffer with
* a 7.5 uA helper lost 8-10 mV to both).
* en (own inverters): en = 0 pulls the NMOS gate line (the iref pin) to vss,
* which then sinks iref, and pulls the PMOS gate lines and the buffer's
* output gate to vdd: every copy is off, v12 and v10 fall, bias_ok is low.
* bias_ok: a 10 uA PMOS copy against an always-on weak NMOS sink (about
* 1.8 uA at tt); the node goes high once the mirrored current flows, and two
* inverters drive the pin. No self-biased loop: nothing needs a start-up.
* Total about 0.14 mA at tt: ibc and ibo 40 uA, their PMOS diode 20 uA, the
* level chain 40 uA, the v12 buffer 38 uA, bias_ok 2 uA.
*
.subckt badge_bias vdd vss iref en bias_ok ibc ibo v12 v10
*
* --- en buffered by own inverters: enb (= NOT en), enp (= en).
XMe1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMe2n enp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe2p enp enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
*
* --- NMOS side. Diode on the iref pin: 8/4 on 10 kohm (Vgs 0.85-0.88 V,
* the pin at 1.05-1.08 V over the corners); L = 4 because its copy into the
* PMOS diode sits at Vds = 0.7-1.0 V. The diode's drain hangs 10 kohm
* (0.2 V) below its gate: its Vds, 0.65-0.68 V, is then near the level
* chain's copy (0.44-0.77 V) instead of 0.85-0.88 V. Pull-down: 1/0.15 with
* the full supply on its gate sinks iref at a few mV when en = 0.
XMn1 n1d iref sn1 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRn1 sn1 vss vss sky130_fd_pr__res_high_po w=1 l=29.6
XRn1d iref n1d vss sky130_fd_pr__res_high_po w=1 l=29.6
XMnpd iref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Copy 1:1 into the PMOS diode.
XMn2 pg iref sn2 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRn2 sn2 vss vss sky130_fd_pr__res_high_po w=1 l=29.6
* Copy 1:1 into the level chain's PMOS diode.
XMn4 plg iref sn4 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRn4 sn4 vss vss sky130_fd_pr__res_high_po w=1 l=29.6
* Copy 1:1: tail of the v12 buffer (20 uA).
XMn3 otail iref sn3 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRn3 sn3 vss vss sky130_fd_pr__res_high_po w=1 l=29.6
* Copy 1:2 (half width on twice the resistance): 10 uA through the cascode
* bias's replica (XMpx, from v12), which is also the buffer's standing load.
* At ss_cold it sits 85 mV into triode (0.13 V of Vds) and carries a little
* less: XMpl1's Vsd then stays within 15 mV of XMplv's.
XMn6 pcx iref sn6 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRn6a sn6 sn6b vss sky130_fd_pr__res_high_po w=1 l=29.6
XRn6b sn6b vss vss sky130_fd_pr__res_high_po w=1 l=29.6
*
* --- PMOS side, lvt, 72/3 at 0.28 uA/um: Vsg 0.65 V at tt, 0.82 V at
* ss_cold; its copies feed ibc, ibo and the bias_ok detector. (16/2 at
* 1.25 uA/um left Vsg at 0.93 V at ss_cold.) About 7 pF of gates on pg: it
* settles in about 0.3 us from en. Pull-up 2/0.15 holds the gate line at vdd
* when en = 0.
XMp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=3 nf=6 ad=10.4 as=13.9 pd=1.74 ps=26.3
XMppu pg enp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_pg pg vss 5f     $ estimated wire load
* Outputs ibc and ibo: 20 uA each (separate devices, drawn apart).
XMpbc ibc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=3 nf=6 ad=10.4 as=13.9 pd=1.74 ps=26.3
XMpbo ibo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=3 nf=6 ad=10.4 as=13.9 pd=1.74 ps=26.3
* Level branch: 20 uA into the 60 kohm string.
* Its own lvt PMOS diode and copy, 72/3 (Vsg 0.69 V at tt, 0.86 V at
* ss_cold), each on 10 kohm from vdd (0.2 V: gm*R about 2-2.5, and the
* copy keeps 0.3 V of Vsd at 1.7 V). The diode's drain pl1d is held at v12
* by the cascode XMplc, whose gate pcx sits one Vsg below v12 (XMpx, the
* same current density as XMplc): the diode and the copy at the same Vsd
* (0.28-0.50 V) at every corner. With v12 low (start-up) pcx is low and the
* cascode is a plain switch: the diode works as a diode.
XMpl1 pl1d plg spl1 vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=3 nf=6 ad=10.4 as=13.9 pd=1.74 ps=26.3
XRpl1 vdd spl1 vss sky130_fd_pr__res_high_po w=1 l=29.6
XMplc plg pcx pl1d vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.2
XMplv vr12 plg splv vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=3 nf=6 ad=10.4 as=13.9 pd=1.74 ps=26.3
XRplv vdd splv vss sky130_fd_pr__res_high_po w=1 l=29.6
XMpx pcx pcx v12 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
* Pull-up 2/0.15 holds the chain's gate line at vdd when en = 0.
XMplpu plg enp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_plg plg vss 3f   $ estimated wire load
Cw_pcx pcx vss 2f   $ estimated wire load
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
* --- v12 buffer, two stages. NMOS pair 16/1 at 10 uA each (near weak
* inversion, gm about 0.2 mS; Vgs 0.72-0.77 V, so the tail keeps 0.23-0.32 V
* of Vds over its 0.2 V of degeneration at 1.2 V in, 14-31 mV over its
* Vdsat: its current sets only the loop's gain); lvt PMOS mirror 12/1
* at 10 uA (0.83 uA/um). Output: lvt PMOS 20/1 carrying the dividers'
* 7.5 uA and the 10 uA of XMpx (0.88 uA/um: near the mirror's density, so
* o1 sits at od and the first stage has no systematic offset). Feedback
* from v12 to Moa, the mirror's diode side (the output device inverts).
* Miller capacitor about 1 pF (MIM 22 x 22) with 10 kohm in series (above
* 1/gm of the output device, zero in the left half-plane): loop gain
* 49-54 dB, unity gain at 14-34 MHz with 66-87 degrees of phase margin over
* the four corners into 40 kohm to 0.9 V and 0.3 pF (CTL's dividers); a
* 5 uA step of load settles in about 50 ns without overshoot. Pull-up
* 1/0.15 on o1 turns the output device off when en = 0; o1 then follows
* vdd, and the Miller capacitor lifts a floating v12 with it (a supply ramp
* with en = 0 takes v12 to about 0.8 V; it decays through its load, as
* CTL's dividers take it to the control CM while en = 0).
XMoa od v12 otail vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.2
XMob o1 vr12 otail vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.2
XMoc od od vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
XMod o1 od vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
XMop v12 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.2
XMo1pu o1 enp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRz o1 cz vss sky130_fd_pr__res_high_po w=1 l=29.6
XCc cz v12 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCv12 v12 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Cw_od od vss 2f       $ estimated wire load
Cw_o1 o1 vss 2f       $ estimated wire load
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
