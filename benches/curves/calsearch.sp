* calsearch: the datasheet's calibration search over time (not a sign-off
* bench: no row reads it; make datasheet-curves runs it at tt, no mismatch).
* The whole IP from enable with the calibration logic (rtl/badge_cal.sv
* through d_cosim) closing the loop over the transistor comparator and trim
* DAC, under the cal bench's stimulus (keep the two in step): x = +0.7 during
* calibration, {vcal} of differential DC and a 2 mV, 3 MHz tone at the source
* until 2.05 us, then x = +0.7 until 2.35 us, 0 until 2.65 us, then -0.7.
* It writes calsearch.dat in the run's folder, on the transient's 0.1 ns
* grid: vd_mv (outp - outm), code (the trim code on t0..t5), cal and cal_done
* (V), and prints done_us (en rising to cal_done rising), offset_mv (|vd| at
* x = +0.7 after calibration, 2.15-2.35 us) and code (the code held at 2.9 us).
.include ../../netlist/badge.spice
.include ../../rtl/badge_cal_logic.spice
.include ../include/fixture.sp
.param vcal=5m
.param fclk=20e6
Vdc fx_dc 0 pwl(0 {vcal} 2.05u {vcal} 2.06u 0)
Btone fx_tone 0 v = {(time < 2.05e-6) ? 2e-3*sin(2*3.14159265*3e6*time) : 0}
Bip fx_ip 0 v = 1.0 + (v(fx_dc) + v(fx_tone))/2
Bim fx_im 0 v = 1.0 - (v(fx_dc) + v(fx_tone))/2
Rip fx_ip inp 100
Rim fx_im inm 100
Vcp fx_cp 0 pwl(0 1.25 2.35u 1.25 2.36u 0.9 2.65u 0.9 2.66u 0.55)
Vcn fx_cn 0 pwl(0 0.55 2.35u 0.55 2.36u 0.9 2.65u 0.9 2.66u 1.25)
Rcp fx_cp ctlp 1k
Rcn fx_cn ctln 1k
* the clock stops, low, after its last falling edge before 2.05 us, once
* calibrated, as in the cal bench (failure note 105)
.param nclk={floor(2.05e-6*fclk + 0.5)}
Vclk fx_clk 0 pulse(0 {vdd} {0.5/fclk} 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk} {nclk})
Rclk fx_clk clk 50
Ven fx_en 0 pwl(0 0 100n 0 100.2n {vdd})
Ren fx_en en 50
Xlogic clk en bias_ok cmp 0 0 0 0 0 0 0 0 lt0 lt1 lt2 lt3 lt4 lt5 lcal lcmpen cal_done
+ lc0 lc1 lc2 lc3 lc4 lc5 badge_cal_logic
Rt0 lt0 t0 200
Rt1 lt1 t1 200
Rt2 lt2 t2 200
Rt3 lt3 t3 200
Rt4 lt4 t4 200
Rt5 lt5 t5 200
Rcal lcal cal 200
Rcmpen lcmpen cmpen 200
Cdone cal_done 0 10f
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal cmpen t0 t1 t2 t3 t4 t5 cmp bias_ok badge
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(outp) v(outm) v(cal) v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
tran 0.1n 2.95u 0 0.5n
meas tran tdone when v(cal_done)=0.9 rise=1
let done_us = (tdone - 100.1n)*1e6
echo "done_us = $&done_us"
let vdm = (v(outp) - v(outm))*1000
meas tran off07 avg vdm from=2.15u to=2.35u
let offset_mv = abs(off07)
echo "offset_mv = $&offset_mv"
meas tran b0 find v(t0) at=2.9u
meas tran b1 find v(t1) at=2.9u
meas tran b2 find v(t2) at=2.9u
meas tran b3 find v(t3) at=2.9u
meas tran b4 find v(t4) at=2.9u
meas tran b5 find v(t5) at=2.9u
let code_end = (b0 gt 0.9) + 2*(b1 gt 0.9) + 4*(b2 gt 0.9) + 8*(b3 gt 0.9) + 16*(b4 gt 0.9) + 32*(b5 gt 0.9)
echo "code = $&code_end"
* the curves on the transient's 0.1 ns grid (a new plot; figures printed above)
linearize v(outp) v(outm) v(cal) v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
let vd_mv = (v(outp) - v(outm))*1000
let code = (v(t0) gt 0.9) + 2*(v(t1) gt 0.9) + 4*(v(t2) gt 0.9) + 8*(v(t3) gt 0.9) + 16*(v(t4) gt 0.9) + 32*(v(t5) gt 0.9)
let cal_v = v(cal)
let cal_done_v = v(cal_done)
wrdata calsearch.dat vd_mv code cal_v cal_done_v
.endc
.end
