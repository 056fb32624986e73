* badge: the analog top of BADGE, a self-calibrating variable-gain amplifier.
* Ports as the architecture's port table; t0..t5, cal, cmpen, cmp and bias_ok
* go to the calibration logic (rtl/badge_cal.sv). cal opens the inputs for the
* whole calibration; cmpen, the comparator's clock enable, is high over each
* search step's decision edge alone. Each block buffers its own digital
* inputs. outp - outm = +A(x) (inp - inm).
.include badge_bias.spice
.include badge_insw.spice
.include badge_core.spice
.include badge_trim.spice
.include badge_out.spice
.include badge_comp.spice
.subckt badge vdd vss inp inm outp outm vocm ctlp ctln iref en clk cal cmpen t0 t1 t2 t3 t4 t5 cmp bias_ok
* OUT's common-mode loop closes here, on one net (cmo), S2's tail-replica
* loop on another (gpt: the replica's drains and CTL's sink with the gates of
* the tail master and its copies), and CTL's two follower loops on dp and dm
* (M1's drain and its capacitor with the level-shifting follower's gate):
* badge_loops keeps the two ends of each apart so that the stab bench can
* open them with no element inside.
Xip vdd vss inp inm outp outm vocm ctlp ctln iref en clk cal cmpen t0 t1 t2 t3 t4 t5 cmp bias_ok cmo cmo gpt gpt dp dp dm dm badge_loops
.ends badge

* Every block of badge, with OUT's CMFB output (cmo) and load gates (pg) apart,
* S2's tail-replica loop's drain side (gpt) and gate side (gptg) apart, and
* each of CTL's follower loops' drain side (dp, dm) and gate side (dpg, dmg).
.subckt badge_loops vdd vss inp inm outp outm vocm ctlp ctln iref en clk cal cmpen t0 t1 t2 t3 t4 t5 cmp bias_ok cmo pg gpt gptg dp dpg dm dmg
* bias: iref mirror, en, the 1.2 V and 1.0 V levels, bias_ok
Xbias vdd vss iref en bias_ok ibc ibo v12 v10 badge_bias
* input switches: series gates open and S1's gates tied to v10 during cal
Xinsw vdd vss inp inm gp gm v10 cal badge_insw
* S1 + S2 + CTL: the exponential gain
Xcore vdd vss gp gm o2p o2m ctlp ctln v12 ibc itr o1p o1m gnp gnm gpt gptg dp dpg dm dmg badge_core
* offset trim, common-mode free, at OUT's input
Xtrim vdd vss itr t0 t1 t2 t3 t4 t5 o2p o2m badge_trim
* fixed-gain output stage; its CMFB output cmo drives the load gates pg
Xout vdd vss o2p o2m outp outm vocm ibo cmo pg badge_out
* RC prefilter, StrongARM and SR latch, clocked on the search's decision edges only
Xcomp vdd vss outp outm clk cmpen cmp badge_comp
.ends badge_loops
