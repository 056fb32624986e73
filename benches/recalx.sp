* recalx: the offset held at the gain in use (review H1). The whole IP from
* enable with the calibration logic (rtl/badge_cal.sv through d_cosim): the
* power-up calibration at x = +0.7, then the AGC sets x = 0 and requests a
* recalibration (recal, en kept high, the inputs opened by the IP during it),
* the offset is read at x = 0; then x = -0.7 and a second recalibration, and
* the offset is read there. The source has no difference (CM 1.0 V, 100 ohm a
* side), so the output shows the offset at each code. Clock 20 MHz, rising
* edges at 25 + 50k ns; each logic input moves 25 ns from an edge.
*   en        rises at 0.1 us; cal_done at about 1.676 us
*   x         +0.7 until 1.70 us, 0 from 1.71 us, -0.7 from 3.45 us (10 ns
*             edges through 1 kohm a pin, as cal.sp)
*   recal     rises at 1.75 us and at 3.45 us, 100 ns each: cal_done again at
*             about 3.276 us and 4.976 us (3 edges of synchroniser, 16 of wait,
*             12 of search: 1.526 us)
* Prints:
*   offset_x0_mv     |output offset| at x = 0 after the recalibration there,
*                    3.33-3.43 us (54 ns after cal_done, two clock periods)
*   offset_xm07_mv   the same at x = -0.7, 5.03-5.13 us
*   offset_x0_signed_mv, offset_xm07_signed_mv   the same with their signs
*   code_p07, code_x0, code_xm07   the held code after the power-up
*                    calibration and after each recalibration, read on the
*                    logic's read port (c0..c5) at 1.70, 3.43 and 5.13 us
*   recal_x0_us, recal_xm07_us     recal rising to cal_done rising; a
*                    recalibration that did not start or end leaves its
*                    measure failed, and the run fails with it
* Cost: one run a sample, 5.13 us, two recalibrations after the power-up one;
* rows offset_recal_x0 and offset_recal_xm07 read the same run: about 5150
* time points a run (tt sample 2, ss_cold sample 7), 20 runs for the two rows,
* 800.2 s of one core in all (`signoff sim signoff/badge.toml recalx --corner
* tt,ss_cold -j 2`, scripts/sim_time.py; 35-45 s a run). Step control as cal.sp (relative tolerance 2e-3, largest step 20 ns:
* the clock's edges and the comparator's decisions take their own short
* steps); the clock runs throughout, as recal needs it. Each reading starts
* 54 ns after cal_done: the two halves of a window (one clock period each)
* differed by 0.012 and 0.021 mV at tt sample 2 and 0.006 and 0.026 mV at
* ss_cold sample 7 (the same scratch runs).
.include ../netlist/badge.spice
.include ../rtl/badge_cal_logic.spice
.include include/fixture.sp
.param fclk=20e6
.options reltol=2e-3
* input: no difference, CM 1.0 V through 100 ohm a side
Vip fx_ip 0 1.0
Vim fx_im 0 1.0
Rip fx_ip inp 100
Rim fx_im inm 100
* gain control: x = +0.7, then 0 from 1.70 us, then -0.7 from 3.44 us
* (10 ns edges, through 1 kohm a pin: the AGC's output impedance, review F7)
Vcp fx_cp 0 pwl(0 1.25 1.70u 1.25 1.71u 0.9 3.44u 0.9 3.45u 0.55)
Vcn fx_cn 0 pwl(0 0.55 1.70u 0.55 1.71u 0.9 3.44u 0.9 3.45u 1.25)
Rcp fx_cp ctlp 1k
Rcn fx_cn ctln 1k
* clock: 0.2 ns edges through 50 ohm; en at 100 ns
Vclk fx_clk 0 pulse(0 {vdd} {0.5/fclk} 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
Rclk fx_clk clk 50
Ven fx_en 0 pwl(0 0 100n 0 100.2n {vdd})
Ren fx_en en 50
* the chip's recalibration requests (an ideal source outside the IP, as
* recal.sp); no code is forced: force_en and the forced code tied low
Vrecal recal 0 pwl(0 0 1750n 0 1750.2n {vdd} 1850n {vdd} 1850.2n 0
+ 3450n 0 3450.2n {vdd} 3550n {vdd} 3550.2n 0)
* the logic, driving the IP's digital inputs through 200 ohm; read port lc0..lc5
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
tran 2n 5.13u 0 20n
let vd = (v(outp) - v(outm))*1000
let readc = (v(lc0) gt 0.9) + 2*(v(lc1) gt 0.9) + 4*(v(lc2) gt 0.9) + 8*(v(lc3) gt 0.9) + 16*(v(lc4) gt 0.9) + 32*(v(lc5) gt 0.9)
meas tran trq1 when v(recal)=0.9 rise=1
meas tran trq2 when v(recal)=0.9 rise=2
meas tran tdone2 when v(cal_done)=0.9 rise=2
meas tran tdone3 when v(cal_done)=0.9 rise=3
let recal_x0_us = (tdone2 - trq1)*1e6
let recal_xm07_us = (tdone3 - trq2)*1e6
echo "recal_x0_us = $&recal_x0_us"
echo "recal_xm07_us = $&recal_xm07_us"
meas tran code_p07 find readc at=1.70u
meas tran code_x0 find readc at=3.43u
meas tran code_xm07 find readc at=5.13u
echo "code_p07 = $&code_p07"
echo "code_x0 = $&code_x0"
echo "code_xm07 = $&code_xm07"
meas tran off00 avg vd from=3.33u to=3.43u
meas tran offm07 avg vd from=5.03u to=5.13u
let offset_x0_mv = abs(off00)
let offset_xm07_mv = abs(offm07)
echo "offset_x0_mv = $&offset_x0_mv"
echo "offset_xm07_mv = $&offset_xm07_mv"
echo "offset_x0_signed_mv = $&off00"
echo "offset_xm07_signed_mv = $&offm07"
.endc
.end
