BADGE calibration logic through d_cosim: smoke test with a behavioural plant
* Tests the logic's d_cosim wrapper (build/logic/badge_cal.vvp, `make logic`),
* not the IP: the VGA and comparator here are ideal stand-ins.
* Plant: output offset {vos} at code 32, {lsb} per code, a higher code more
* positive; a 5 ns RC stands for the comparator's prefilter; the comparator is
* a flip-flop clocked by clk AND cmpen (the logic's comparator clock enable,
* as badge_comp) whose output changes 2 ns after the edge.
* The search keeps the largest code whose output is still below zero:
* vos = +137 mV -> 18, vos = -200 mV -> 51 (code = 32 - vos/lsb, rounded down).
* Run from anywhere: $ROOT is the project's root (signoff replaces it, and so
* does tests/test_logic.py, which also rewrites the .param line for its cases).
* Prints final_code = N (code held at the end, on the trim outputs),
* read_code = N (the same on the read port c0..c5), done_us = X (en rising to
* cal_done rising, in us) and cal_us (en rising to cal rising).
* A missing badge_cal.vvp makes ngspice hang: run it with a time-out.

.param vos=0.137 lsb=0.0105 vhi=1.8

* ---- the logic: bridges and d_cosim, as rtl/badge_cal_logic.spice ----------
.subckt badge_cal_logic clk en bias_ok cmp recal force_en f0 f1 f2 f3 f4 f5
+ t0 t1 t2 t3 t4 t5 cal cmpen cal_done c0 c1 c2 c3 c4 c5
abin [clk en bias_ok cmp recal force_en f5 f4 f3 f2 f1 f0]
+ [dclk den dbias dcmp drecal dforce df5 df4 df3 df2 df1 df0] cal_in
adut [dclk den dbias dcmp drecal dforce df5 df4 df3 df2 df1 df0]
+ [dt5 dt4 dt3 dt2 dt1 dt0 dcal dcmpen ddone dc5 dc4 dc3 dc2 dc1 dc0] cal_rtl
about [dt5 dt4 dt3 dt2 dt1 dt0 dcal dcmpen ddone dc5 dc4 dc3 dc2 dc1 dc0]
+ [t5 t4 t3 t2 t1 t0 cal cmpen cal_done c5 c4 c3 c2 c1 c0] cal_out
.model cal_in adc_bridge in_low={vhi/2} in_high={vhi/2} rise_delay=0.2n fall_delay=0.2n
.model cal_out dac_bridge out_low=0 out_high={vhi} out_undef={vhi/2} t_rise=0.2n t_fall=0.2n
.model cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/badge_cal.vvp"] delay=0.5n
.ends

* ---- stimulus: clk 20 MHz (edges at 10 + 50n ns), en at 100 ns, bias_ok at 400 ns
Vclk clk 0 PULSE(0 {vhi} 10n 0.2n 0.2n 24.8n 50n)
Ven en 0 PWL(0 0 100n 0 100.2n {vhi})
Vbias bias_ok 0 PWL(0 0 400n 0 400.2n {vhi})

* recal, force_en and the forced code tied low; the read port c0..c5 is printed
xlogic clk en bias_ok cmp 0 0 0 0 0 0 0 0 t0 t1 t2 t3 t4 t5 cal cmpen cal_done
+ c0 c1 c2 c3 c4 c5 badge_cal_logic

* ---- behavioural plant (test only) -----------------------------------------
Bcode code 0 V = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5))/{vhi}
Bread rcode 0 V = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5))/{vhi}
Bvga vx 0 V = {vos} + {lsb}*(v(code) - 32)
Rpf vx vo 1k
Cpf vo 0 5p
acmpin [%v(vo)] [dvo] cmp_zero
.model cmp_zero adc_bridge in_low=0 in_high=0 rise_delay=0.2n fall_delay=0.2n
acg [clk cmpen] [dck dcmpen] cmp_in
.model cmp_in adc_bridge in_low=0.6 in_high=1.2 rise_delay=0.2n fall_delay=0.2n
aand [dck dcmpen] dcg cmp_and
.model cmp_and d_and rise_delay=0.2n fall_delay=0.2n
aff dvo dcg nul nul dq dqb cmp_ff
.model cmp_ff d_dff clk_delay=2n set_delay=0.2n reset_delay=0.2n ic=0
aout [dq] [cmp] cmp_out
.model cmp_out dac_bridge out_low=0 out_high={vhi} t_rise=0.2n t_fall=0.2n

.tran 0.5n 2.4u

.control
save code rcode cal cal_done
run
meas tran code_start find v(code) at=50n
meas tran tdone when v(cal_done)=0.9 rise=1
meas tran tcal when v(cal)=0.9 rise=1
let fc = floor(v(code)[length(code)-1] + 0.5)
let rc = floor(v(rcode)[length(rcode)-1] + 0.5)
let done_us = (tdone - 100n)*1e6
let cal_us = (tcal - 100n)*1e6
echo "final_code = $&fc"
echo "read_code = $&rc"
echo "done_us = $&done_us"
echo "cal_us = $&cal_us"
quit
.endc
.end
