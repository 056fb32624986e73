* badge_cal_logic: the calibration logic (rtl/badge_cal.sv) as ngspice sees it,
* co-simulated in Icarus through d_cosim (build/logic/badge_cal.vvp, from
* 'make logic'). One input vector and one output vector, bridges with 0.2 ns
* edges; a bench drives the IP's digital inputs from these outputs through
* the logic's own output resistance. Levels follow the parameter vdd. $ROOT is the project's root (signoff sets
* it in every file a deck reads). The input bridge has one threshold, vdd/2:
* with a band between in_low and in_high, a time step that lands inside it
* turns a rising clock edge into 0 -> X -> 1, two posedges for Icarus, and
* the logic ran at twice the clock (cal bench, first run).
* Ports: inputs clk en bias_ok cmp, recal (a rising edge in the done state
* calibrates again), force_en and f0..f5 (the forced trim code, f5 the MSB);
* outputs t0..t5 (trim, t5 the MSB), cal, cmpen (the comparator's clock
* enable, high over each decision edge alone), cal_done and c0..c5 (the read
* port: the searched, then held, code). A deck that uses neither recalibration nor
* a forced code ties recal, force_en and f0..f5 to 0.
.subckt badge_cal_logic clk en bias_ok cmp recal force_en f0 f1 f2 f3 f4 f5
+ t0 t1 t2 t3 t4 t5 cal cmpen cal_done c0 c1 c2 c3 c4 c5
abin [clk en bias_ok cmp recal force_en f5 f4 f3 f2 f1 f0]
+ [dclk den dbias dcmp drecal dforce df5 df4 df3 df2 df1 df0] cal_in
adut [dclk den dbias dcmp drecal dforce df5 df4 df3 df2 df1 df0]
+ [dt5 dt4 dt3 dt2 dt1 dt0 dcal dcmpen ddone dc5 dc4 dc3 dc2 dc1 dc0] cal_rtl
about [dt5 dt4 dt3 dt2 dt1 dt0 dcal dcmpen ddone dc5 dc4 dc3 dc2 dc1 dc0]
+ [t5 t4 t3 t2 t1 t0 cal cmpen cal_done c5 c4 c3 c2 c1 c0] cal_out
.model cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n
.model cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
.model cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/badge_cal.vvp"] delay=0.5n
.ends badge_cal_logic
