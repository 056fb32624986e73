* badge_trim: BADGE 6-bit offset-trim current DAC (TRIM), common-mode free.
*
* Code c (t5 the MSB) puts (2c - 63) Iu into tp and takes the same out of tm,
* Iu = 0.90 itr/64 (0.47 uA with itr = 33.6 uA at tt, sunk by CTL: op bench). 63 unit pairs in six binary
* groups; group k is one PMOS source and one NMOS sink, each a single device
* with m = mult = 2^k (the kit's mismatch scales with 1/sqrt(w l mult)), and four
* steering switches: bit k = 1 sends the source to tp and the sink to tm, bit k = 0
* the source to tm and the sink to tp. Each side thus always gets as much source
* as sink current in total, and the block carries no common-mode current into
* S2's outputs (review R9).
* Span: Iu sets the LSB at the output (10.2-11.7 mV, the architecture's 10.5 mV;
* span 317-362 mV at the five corners and 304 mV at ff, 1.7 V, 125 C with high
* poly, where iref and so the LSB are least, against the 300 mV row: trim bench,
* `signoff sim signoff/badge.toml trim` and `signoff sim crossings/crossings.toml
* trim --corner ff_hot_polyhigh`; a larger Iu takes OUT's margins at the end
* codes, failure note 108). A part that needs an
* end code carries an input offset of the full span, and that offset's current
* stays in S1's diodes (the trim enters after them), whose unequal gm makes
* HD2; so the span is kept near the row rather than above it: at itr/64
* (span 370-396 mV) the end codes gave 1.03 % THD at ff_cold; at 0.90 itr/64
* 0.84 % (0.59-0.76 % at the other corners; thd bench, thd_end_pct).
* Entering at S1's outputs instead balanced S1's diodes (0.13-0.27 %), but with
* no input offset the end codes then starved S1's and S2's diodes at x = +0.8
* (op bench, mismatch_op 22.6 uA at ss_cold against 30 uA).
* DNL: the MSB step is the difference of group 5 and groups 0-4, sigma about
* sqrt(63) x (unit sigma)/sqrt(2); the unit devices below are long and in strong
* inversion (WL 4.4 and 8.9 um2) for a unit sigma of about 1%: worst DNL 0.08-0.13 LSB
* in six fixed-seed mismatch samples at tt with the former 0.5/8 and 0.5/16 units
* (budget 0.25 LSB; not rerun with these).
* Headroom at ss_cold 1.7 V, tp/tm at 0.75-0.95 V: the PMOS sources keep
* Vsd about 0.7 V (Vdsat about 0.3 V), the NMOS sinks Vds about 0.75 V (Vdsat about 0.25 V);
* the lvt PMOS switches conduct with the gate at 0 V, the NMOS switches with the
* gate at vdd.
* Ports: vdd vss; itr (the core sinks 33.6 uA at tt, op bench, from the PMOS diode here,
* node at about vdd - 0.85 V); t0..t5 (1.8 V CMOS, buffered here); tp, tm (to o2p, o2m).

.subckt badge_trim vdd vss itr t0 t1 t2 t3 t4 t5 tp tm

* --- reference: PMOS diode of 64 units carries itr, itr/64 a unit; the group units
* below are longer and carry 0.90 of that ---
* pfet_01v8_lvt so that itr sits at about 0.6-1.0 V, leaving the core's sink headroom
XMRD itr itr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64 mult=64
* 64 PMOS units (itr, 33.6 uA in the IP at tt) into an NMOS diode of 64 units: the sinks'
* reference. 16 units (7.5 uA) slewed nref's ~5 pF of sink gates at ~1 V/us and
* missed the startup row (678-825 ns); 64 units settle it in 386-484 ns.
XMRC nref itr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64 mult=64
XMRN nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64 mult=64

* --- input buffers: tk -> tkb (inverted) -> tkd (true); minimum inverters, PMOS 2x
XIt0bn t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIt0bp t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIt0dn t0d t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIt0dp t0d t0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIt1bn t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIt1bp t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIt1dn t1d t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIt1dp t1d t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIt2bn t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIt2bp t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIt2dn t2d t2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIt2dp t2d t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIt3bn t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIt3bp t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIt3dn t3d t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIt3dp t3d t3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIt4bn t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIt4bp t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIt4dn t4d t4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIt4dp t4d t4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIt5bn t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIt5bp t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIt5dn t5d t5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIt5dp t5d t5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

* --- six groups, group k = 2^k units: source MSk and sink MKk, each one device
* with m = mult = 2^k; unit PMOS source W/L = 0.5/8.89 (0.90 of the diode's 0.5/8 units),
* unit NMOS sink W/L = 0.5/17.78 (0.90 of MRN's 0.5/16 units): the same W and a
* longer L for the span above; strong inversion, gm/ID about 6,
* WL 4.4 and 8.9 um2 a unit for about 1% sigma.
* Switches: bit = 1 sends the source to tp (SPk1, gate tkb low) and the sink to tm
* (SNk1, gate tkd high); bit = 0 the source to tm (SPk0) and the sink to tp (SNk0).
* lvt PMOS switches W 1 L 0.35 (|Vgs| >= 0.75 V with the gate at 0 V);
* NMOS switches nfet_01v8 W 0.5 L 0.15 (gate at vdd); both tiny against the units' ro.
* group 0: 1 unit(s)
XMS0 sd0 itr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8.89 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMK0 kd0 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=17.78 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XSP01 tp t0b sd0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XSP00 tm t0d sd0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XSN01 tm t0d kd0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XSN00 tp t0b kd0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* group 1: 2 unit(s)
XMS1 sd1 itr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8.89 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
XMK1 kd1 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=17.78 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
XSP11 tp t1b sd1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XSP10 tm t1d sd1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XSN11 tm t1d kd1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XSN10 tp t1b kd1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* group 2: 4 unit(s)
XMS2 sd2 itr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8.89 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMK2 kd2 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=17.78 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XSP21 tp t2b sd2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XSP20 tm t2d sd2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XSN21 tm t2d kd2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XSN20 tp t2b kd2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* group 3: 8 unit(s)
XMS3 sd3 itr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8.89 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
XMK3 kd3 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=17.78 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
XSP31 tp t3b sd3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XSP30 tm t3d sd3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XSN31 tm t3d kd3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XSN30 tp t3b kd3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* group 4: 16 unit(s)
XMS4 sd4 itr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8.89 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
XMK4 kd4 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=17.78 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
XSP41 tp t4b sd4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XSP40 tm t4d sd4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XSN41 tm t4d kd4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XSN40 tp t4b kd4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* group 5: 32 unit(s)
XMS5 sd5 itr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8.89 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
XMK5 kd5 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=17.78 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
XSP51 tp t5b sd5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XSP50 tm t5d sd5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XSN51 tm t5d kd5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XSN50 tp t5b kd5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

.ends badge_trim
