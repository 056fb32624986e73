* badge_cal_logic: the calibration logic (rtl/badge_cal.sv) as ngspice sees it,
* co-simulated in Icarus through d_cosim (build/logic/badge_cal.vvp, from
* 'make logic'). One input vector and one output vector, bridges with 0.2 ns
* edges; a bench drives the IP's digital inputs from these outputs through
* the logic's own output resistance. Levels follow the parameter vdd. $ROOT is the project's root (signoff sets
* it in every file a deck reads). The input bridge has one threshold, vdd/2:
* with a band between in_low and in_high, a time step that lands inside it
* turns a rising clock edge into 0 -> X -> 1, two posedges for Icarus, and
* the logic ran at twice the clock (cal bench, first run).
.subckt badge_cal_logic clk en bias_ok cmp t0 t1 t2 t3 t4 t5 cal cal_done
abin [clk en bias_ok cmp] [dclk den dbias dcmp] cal_in
adut [dclk den dbias dcmp] [dt5 dt4 dt3 dt2 dt1 dt0 dcal ddone] cal_rtl
about [dt5 dt4 dt3 dt2 dt1 dt0 dcal ddone] [t5 t4 t3 t2 t1 t0 cal cal_done] cal_out
.model cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n
.model cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
.model cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/badge_cal.vvp"] delay=0.5n
.ends badge_cal_logic
