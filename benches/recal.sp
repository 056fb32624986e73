* recal: the whole IP from enable with the calibration logic (rtl/badge_cal.sv
* through d_cosim): a calibration, a recalibration requested without dropping
* en, then two codes forced from outside for test and the force released.
* x = +0.7 (maximum gain) throughout; the source has no difference (CM 1.0 V,
* 100 ohm a side), so the output shows the offset at each code. Clock 20 MHz,
* edges at 25 + 50k ns; every logic input below moves 15-25 ns from an edge.
*   en        rises at 0.1 us; cal_done at about 1.68 us (31.5 cycles)
*   recal     rises at 1.80 us for 100 ns: the logic calibrates again (3 edges of
*             synchroniser, 16 of wait, 12 of search: cal_done at about 3.33 us)
*   force     force_code = 24 from 3.40 us, force_en at 3.46 us (trim forced
*             from the 2nd edge, 3.525 us); force_code = 40 at 3.66 us (trim at
*             3.725 us); force_en falls at 3.86 us (held code back at 3.925 us)
* Prints:
*   done_us          en rising to the first cal_done rising
*   recal_us         recal rising to the second cal_done rising (limit 2 us)
*   code1, code2     the code held after each calibration, read on the logic's
*                    read port (c0..c5) at 1.78 us and 3.44 us
*   code_step_lsb    |code2 - code1|
*   offset1_mv       |output offset| 1.72-1.79 us, after the first calibration
*   offset_mv        |output offset| 3.38-3.45 us, after the recalibration
*   offset_released_mv  |output offset| 4.00-4.05 us, the force released
*   out24_mv, out40_mv  output (signed) with code 24 (3.60-3.65 us) and code 40
*                    (3.80-3.85 us) forced
*   force_lsb_mv     (out40 - out24) / 16: the output's step a code, forced
*   force_err_lsb    largest distance, in those steps, of out24 and out40 from
*                    the line through the held code's offset (3.38-3.45 us) with
*                    that step: the output moves from the held code by
*                    (forced - held) steps
*   force_code_err   |trim - 24| + |trim - 40| on the IP's trim pins while each
*                    is forced, plus |read port - code2| while forced: 0 when
*                    the forced code reaches the DAC and the held code stays readable
.include ../netlist/badge.spice
.include ../rtl/badge_cal_logic.spice
.include include/fixture.sp
.param fclk=20e6
* input: no difference, CM 1.0 V through 100 ohm a side
Vip fx_ip 0 1.0
Vim fx_im 0 1.0
Rip fx_ip inp 100
Rim fx_im inm 100
.param xc=0.7
.include include/ctl.sp
* clock: 0.2 ns edges through 50 ohm; en at 100 ns
Vclk fx_clk 0 pulse(0 {vdd} {0.5/fclk} 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
Rclk fx_clk clk 50
Ven fx_en 0 pwl(0 0 100n 0 100.2n {vdd})
Ren fx_en en 50
* the chip's requests (ideal sources outside the IP): recal, force_en, force_code
Vrecal recal 0 pwl(0 0 1800n 0 1800.2n {vdd} 1900n {vdd} 1900.2n 0)
Vforce force_en 0 pwl(0 0 3460n 0 3460.2n {vdd} 3860n {vdd} 3860.2n 0)
* force_code: 24 (011000) from 3.40 us, 40 (101000) from 3.66 us
Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 pwl(0 0 3400n 0 3400.2n {vdd})
Vf4 f4 0 pwl(0 0 3400n 0 3400.2n {vdd} 3660n {vdd} 3660.2n 0)
Vf5 f5 0 pwl(0 0 3660n 0 3660.2n {vdd})
* the logic, driving the IP's digital inputs through 200 ohm; read port lc0..lc5
Xlogic clk en bias_ok cmp recal force_en f0 f1 f2 f3 f4 f5 lt0 lt1 lt2 lt3 lt4 lt5 lcal lcmpen cal_done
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
save v(outp) v(outm) v(cal_done) v(recal) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5)
* steps of at most 5 ns: the clock's 0.2 ns edges are breakpoints, and the
* comparator's decisions and the trim's steps take the short steps that the
* truncation error asks (0.5 ns at most before: codes, times and offsets the
* same at tt and ss_hot to 2e-4 mV, signoff sim recal, before and after)
* The deck's own relative tolerance, 2e-3 (the configuration's 1e-4 elsewhere),
* as the cal bench's: at tt and ss_hot every figure the same to 2e-4 mV,
* 5e-5 us and 5e-6 LSB, the codes alike, in 68 s a run of one core against
* 153 s with 1e-4 (signoff sim recal --corner tt,ss_hot, against the sign-off
* run of 2c0448b on this machine).
option reltol=2e-3
tran 1n 4.05u 0 5n
let vd = (v(outp) - v(outm))*1000
let trimc = (v(t0) gt 0.9) + 2*(v(t1) gt 0.9) + 4*(v(t2) gt 0.9) + 8*(v(t3) gt 0.9) + 16*(v(t4) gt 0.9) + 32*(v(t5) gt 0.9)
let readc = (v(lc0) gt 0.9) + 2*(v(lc1) gt 0.9) + 4*(v(lc2) gt 0.9) + 8*(v(lc3) gt 0.9) + 16*(v(lc4) gt 0.9) + 32*(v(lc5) gt 0.9)
meas tran tdone1 when v(cal_done)=0.9 rise=1
meas tran tdone2 when v(cal_done)=0.9 rise=2
meas tran trecal when v(recal)=0.9 rise=1
let done_us = (tdone1 - 100.1n)*1e6
let recal_us = (tdone2 - trecal)*1e6
echo "done_us = $&done_us"
echo "recal_us = $&recal_us"
meas tran code1 find readc at=1.78u
meas tran code2 find readc at=3.44u
let code_step_lsb = abs(code2 - code1)
echo "code1 = $&code1"
echo "code2 = $&code2"
echo "code_step_lsb = $&code_step_lsb"
meas tran off1 avg vd from=1.72u to=1.79u
meas tran off2 avg vd from=3.38u to=3.45u
meas tran offr avg vd from=4.00u to=4.05u
let offset1_mv = abs(off1)
let offset_mv = abs(off2)
let offset_released_mv = abs(offr)
echo "offset1_mv = $&offset1_mv"
echo "offset_mv = $&offset_mv"
echo "offset_released_mv = $&offset_released_mv"
meas tran out24 avg vd from=3.60u to=3.65u
meas tran out40 avg vd from=3.80u to=3.85u
let force_lsb_mv = (out40 - out24)/16
let err24 = abs(out24 - off2 - (24 - code2)*force_lsb_mv)/abs(force_lsb_mv)
let err40 = abs(out40 - off2 - (40 - code2)*force_lsb_mv)/abs(force_lsb_mv)
let force_err_lsb = (err24 gt err40)*err24 + (err24 le err40)*err40
echo "out24_mv = $&out24"
echo "out40_mv = $&out40"
echo "force_lsb_mv = $&force_lsb_mv"
echo "force_err_lsb = $&force_err_lsb"
meas tran tr24 find trimc at=3.62u
meas tran tr40 find trimc at=3.82u
meas tran rd24 find readc at=3.62u
meas tran rd40 find readc at=3.82u
let force_code_err = abs(tr24 - 24) + abs(tr40 - 40) + abs(rd24 - code2) + abs(rd40 - code2)
echo "force_code_err = $&force_code_err"
.endc
.end
