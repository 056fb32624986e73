* recal_sweep: how far the offset moves from a calibration's code as x leaves
* the gain where the calibration was made (not a sign-off bench: no row reads
* it; doc/recal_sweep.md records its run, 10 samples at tt). The whole IP from
* enable with the calibration logic (rtl/badge_cal.sv through d_cosim), the
* source with no difference (CM 1.0 V, 100 ohm a side), clock 20 MHz (rising
* edges at 25 + 50k ns), the control through 1 kohm a pin with 10 ns edges.
*   0.1 us    en rises; the power-up calibration at x = +0.7 (cal_done at
*             about 1.676 us)
*   sweep A   from 1.70 us: x = +0.7, +0.6, ... -0.7 with the power-up code
*   3.55 us   recal requested at x = -0.7 (cal_done again at about 5.076 us)
*   sweep C   from 5.10 us: x = -0.7, -0.6, ... +0.7 with that code
*   6.90 us   x = 0; recal requested at 6.95 us (cal_done at about 8.476 us)
*   sweep B   from 8.50 us: x = +0.7, +0.6, ... -0.7 with that code
* Each sweep point is a 0.12 us slot: the step of x (10 ns), 60 ns to settle,
* then the output averaged over one clock period (50 ns).
* Prints:
*   off_cp07_xTAG, off_cm07_xTAG, off_c0_xTAG   the output offset (signed, mV)
*             at x = TAG (p07 = +0.7 ... 0 ... m07 = -0.7) with the code of the
*             calibration made at +0.7 (power-up), -0.7 and 0 (recalibrations)
*   code_cp07, code_cm07, code_c0   those codes, from the logic's read port
*   recal_cm07_us, recal_c0_us      recal rising to cal_done rising
* Cost: one run a sample, 10.3 us (about twice the recalx bench's run).
.include ../../netlist/badge.spice
.include ../../rtl/badge_cal_logic.spice
.include ../include/fixture.sp
.param fclk=20e6
.options reltol=2e-3
Vip fx_ip 0 1.0
Vim fx_im 0 1.0
Rip fx_ip inp 100
Rim fx_im inm 100
* gain control: the three sweeps above (x = (ctlp - ctln)/1.0 V, CM 0.9 V)
Vcp fx_cp 0 pwl(0 1.25 1.82u 1.25 1.83u 1.20 1.94u 1.20 1.95u 1.15 2.06u 1.15
+ 2.07u 1.10 2.18u 1.10 2.19u 1.05 2.30u 1.05 2.31u 1.00 2.42u 1.00
+ 2.43u 0.95 2.54u 0.95 2.55u 0.90 2.66u 0.90 2.67u 0.85 2.78u 0.85
+ 2.79u 0.80 2.90u 0.80 2.91u 0.75 3.02u 0.75 3.03u 0.70 3.14u 0.70
+ 3.15u 0.65 3.26u 0.65 3.27u 0.60 3.38u 0.60 3.39u 0.55 5.22u 0.55
+ 5.23u 0.60 5.34u 0.60 5.35u 0.65 5.46u 0.65 5.47u 0.70 5.58u 0.70
+ 5.59u 0.75 5.70u 0.75 5.71u 0.80 5.82u 0.80 5.83u 0.85 5.94u 0.85
+ 5.95u 0.90 6.06u 0.90 6.07u 0.95 6.18u 0.95 6.19u 1.00 6.30u 1.00
+ 6.31u 1.05 6.42u 1.05 6.43u 1.10 6.54u 1.10 6.55u 1.15 6.66u 1.15
+ 6.67u 1.20 6.78u 1.20 6.79u 1.25 6.90u 1.25 6.91u 0.90 8.50u 0.90
+ 8.51u 1.25 8.62u 1.25 8.63u 1.20 8.74u 1.20 8.75u 1.15 8.86u 1.15
+ 8.87u 1.10 8.98u 1.10 8.99u 1.05 9.10u 1.05 9.11u 1.00 9.22u 1.00
+ 9.23u 0.95 9.34u 0.95 9.35u 0.90 9.46u 0.90 9.47u 0.85 9.58u 0.85
+ 9.59u 0.80 9.70u 0.80 9.71u 0.75 9.82u 0.75 9.83u 0.70 9.94u 0.70
+ 9.95u 0.65 10.06u 0.65 10.07u 0.60 10.18u 0.60 10.19u 0.55)
Vcn fx_cn 0 pwl(0 0.55 1.82u 0.55 1.83u 0.60 1.94u 0.60 1.95u 0.65 2.06u 0.65
+ 2.07u 0.70 2.18u 0.70 2.19u 0.75 2.30u 0.75 2.31u 0.80 2.42u 0.80
+ 2.43u 0.85 2.54u 0.85 2.55u 0.90 2.66u 0.90 2.67u 0.95 2.78u 0.95
+ 2.79u 1.00 2.90u 1.00 2.91u 1.05 3.02u 1.05 3.03u 1.10 3.14u 1.10
+ 3.15u 1.15 3.26u 1.15 3.27u 1.20 3.38u 1.20 3.39u 1.25 5.22u 1.25
+ 5.23u 1.20 5.34u 1.20 5.35u 1.15 5.46u 1.15 5.47u 1.10 5.58u 1.10
+ 5.59u 1.05 5.70u 1.05 5.71u 1.00 5.82u 1.00 5.83u 0.95 5.94u 0.95
+ 5.95u 0.90 6.06u 0.90 6.07u 0.85 6.18u 0.85 6.19u 0.80 6.30u 0.80
+ 6.31u 0.75 6.42u 0.75 6.43u 0.70 6.54u 0.70 6.55u 0.65 6.66u 0.65
+ 6.67u 0.60 6.78u 0.60 6.79u 0.55 6.90u 0.55 6.91u 0.90 8.50u 0.90
+ 8.51u 0.55 8.62u 0.55 8.63u 0.60 8.74u 0.60 8.75u 0.65 8.86u 0.65
+ 8.87u 0.70 8.98u 0.70 8.99u 0.75 9.10u 0.75 9.11u 0.80 9.22u 0.80
+ 9.23u 0.85 9.34u 0.85 9.35u 0.90 9.46u 0.90 9.47u 0.95 9.58u 0.95
+ 9.59u 1.00 9.70u 1.00 9.71u 1.05 9.82u 1.05 9.83u 1.10 9.94u 1.10
+ 9.95u 1.15 10.06u 1.15 10.07u 1.20 10.18u 1.20 10.19u 1.25)
Rcp fx_cp ctlp 1k
Rcn fx_cn ctln 1k
Vclk fx_clk 0 pulse(0 {vdd} {0.5/fclk} 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
Rclk fx_clk clk 50
Ven fx_en 0 pwl(0 0 100n 0 100.2n {vdd})
Ren fx_en en 50
* the chip's recalibration requests, 25 ns from clock edges
Vrecal recal 0 pwl(0 0 3550n 0 3550.2n {vdd} 3650n {vdd} 3650.2n 0
+ 6950n 0 6950.2n {vdd} 7050n {vdd} 7050.2n 0)
Xlogic clk en bias_ok cmp recal 0 0 0 0 0 0 0 lt0 lt1 lt2 lt3 lt4 lt5 lcal lcmpen cal_done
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
save v(outp) v(outm) v(cal_done) v(recal) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5)
tran 2n 10.3u 0 20n
let vd = (v(outp) - v(outm))*1000
let readc = (v(lc0) gt 0.9) + 2*(v(lc1) gt 0.9) + 4*(v(lc2) gt 0.9) + 8*(v(lc3) gt 0.9) + 16*(v(lc4) gt 0.9) + 32*(v(lc5) gt 0.9)
meas tran trq1 when v(recal)=0.9 rise=1
meas tran trq2 when v(recal)=0.9 rise=2
meas tran tdone2 when v(cal_done)=0.9 rise=2
meas tran tdone3 when v(cal_done)=0.9 rise=3
let recal_cm07_us = (tdone2 - trq1)*1e6
let recal_c0_us = (tdone3 - trq2)*1e6
echo "recal_cm07_us = $&recal_cm07_us"
echo "recal_c0_us = $&recal_c0_us"
meas tran code_cp07 find readc at=1.70u
meas tran code_cm07 find readc at=5.10u
meas tran code_c0 find readc at=8.50u
echo "code_cp07 = $&code_cp07"
echo "code_cm07 = $&code_cm07"
echo "code_c0 = $&code_c0"
* sweep A (power-up code) and sweep B (code made at x = 0): +0.7 down to -0.7
let k = 0
foreach tag p07 p06 p05 p04 p03 p02 p01 0 m01 m02 m03 m04 m05 m06 m07
  let ta = 1.77e-6 + 0.12e-6*k
  let tb = ta + 0.05e-6
  meas tran offa avg vd from=$&ta to=$&tb
  echo "off_cp07_x$tag = $&offa"
  let ta = 8.57e-6 + 0.12e-6*k
  let tb = ta + 0.05e-6
  meas tran offb avg vd from=$&ta to=$&tb
  echo "off_c0_x$tag = $&offb"
  let k = k + 1
end
* sweep C (code made at x = -0.7): -0.7 up to +0.7
let k = 0
foreach tag m07 m06 m05 m04 m03 m02 m01 0 p01 p02 p03 p04 p05 p06 p07
  let ta = 5.17e-6 + 0.12e-6*k
  let tb = ta + 0.05e-6
  meas tran offc avg vd from=$&ta to=$&tb
  echo "off_cm07_x$tag = $&offc"
  let k = k + 1
end
.endc
.end
