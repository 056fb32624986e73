* cal: the whole IP from enable, with the calibration logic (rtl/badge_cal.sv
* through d_cosim) closing the loop over the transistor comparator and trim DAC.
* x = +0.7 during calibration. Until cal_done (and to 2.05 us) the source
* carries {vcal} of differential DC and a 2 mV, 3 MHz tone through 100 ohm a
* side, so a broken input short would be trimmed away as offset (reviews R10
* and the second review's case 2); then the input difference is removed.
* Prints:
*   done_us         en rising to cal_done rising
*   offset_raw_mv   |output offset| at x = +0.7 at mid-code 32 (before trim), averaged
*                   from 0.7 us until 40 ns before the search starts (0.19 us +
*                   17 clock periods), while the logic waits with the inputs shorted
*   offset_raw_signed_mv  the same with its sign (its sigma over the samples
*                   is row trim_span_sigma's figure)
*   offset_in_mv    output at x = +0.7 after calibration with the source's
*                   difference still on (1.7-2.033 us, one period of the tone):
*                   about the gain times vcal, which shows that vcal reaches the IP
*   offset_mv       |output offset| at x = +0.7 after calibration, 2.15-2.35 us
*   offset_x0_mv, offset_xm07_mv   the same at x = 0 (2.45-2.55 us) and x = -0.7
*                   (2.65-2.75 us), 90 ns after each step of the control (review
*                   R11; with 140 ns, as first written, the figures at tt moved
*                   by 0.2 uV and the run took 11 % longer)
*   code            the trim code held at the end
* The second review's cases (fclk = 25 MHz, vcal = -5 mV) read offset_mv and
* done_us only: their rows set xsweep = 0, and the transient stops at 2.35 us.
* Cost (review G6): ngspice's step is held to 20 ns at most (it takes its own
* fine steps at the clock edges and the comparator's decisions) and its
* relative tolerance is 2e-3 in this deck (the configuration's 1e-4 elsewhere).
* Against the former 0.5 ns and 1e-4, tt sample 1 gave every figure equal to
* its printed digits (done_us 1.57581 -> 1.57582, offset_raw_mv 161.785 ->
* 161.793, offset_in_mv 193.754 -> 193.379, the rest equal) in 42 s of one
* core instead of 118 s (scratch runs of this deck); over the 30 runs of
* `signoff sim signoff/badge.toml cal --corner tt --samples 10` (the three
* cases), and at ss_cold, a 5 ns step gave every figure within 0.008 mV and
* 0.05 ns of the same runs of the former deck (sign-off run of 2c0448b on
* this machine), every code alike; 20 ns against 5 ns, within 0.012 mV over
* the 10 samples at tt (the second review's cases too), 13 % less time.
* The comparator is clocked on the search's 6 decision edges alone (the
* logic's cmpen, review H4): 2472 time points a run at tt against 3435 (means
* of the 10 samples), and 596 s of one core against 945 s for the 30 runs at
* tt (failure note 94). Each idle clock cycle (the wait, and every cycle after
* cal_done) still cost about 34 time points, 16 at each edge: ngspice cuts its
* step to a tenth of the 0.2 ns ramp at each of the ramp's corners and doubles
* it back to 20 ns. The clock therefore stops at 2.05 us, once calibrated and
* the source's tone is gone (failure note 105).
.include ../netlist/badge.spice
.include ../rtl/badge_cal_logic.spice
.include include/fixture.sp
.param vcal=5m
.param fclk=20e6
.param xsweep=1
.csparam xsweep={xsweep}
* the deck's own tolerance (see above); it follows the configuration's line
.options reltol=2e-3
* the clock frequency as a node, so that .control can use it
Vfclk fx_fclk 0 {fclk}
* input: CM 1.0 V; difference vcal + 2 mV tone until 2.05 us, then none
Vdc fx_dc 0 pwl(0 {vcal} 2.05u {vcal} 2.06u 0)
Btone fx_tone 0 v = {(time < 2.05e-6) ? 2e-3*sin(2*3.14159265*3e6*time) : 0}
Bip fx_ip 0 v = 1.0 + (v(fx_dc) + v(fx_tone))/2
Bim fx_im 0 v = 1.0 - (v(fx_dc) + v(fx_tone))/2
Rip fx_ip inp 100
Rim fx_im inm 100
* gain control: x = +0.7 until 2.35 us, 0 until 2.55 us, then -0.7
* (10 ns edges, through 1 kohm a pin: the AGC's output impedance, review F7)
Vcp fx_cp 0 pwl(0 1.25 2.35u 1.25 2.36u 0.9 2.55u 0.9 2.56u 0.55)
Vcn fx_cn 0 pwl(0 0.55 2.35u 0.55 2.36u 0.9 2.55u 0.9 2.56u 1.25)
Rcp fx_cp ctlp 1k
Rcn fx_cn ctln 1k
* clock: 0.2 ns edges through 50 ohm (the clk pin is one small inverter's
* gate, a few fF: it sees the source's edges); en at 100 ns. The clock stops,
* low, after its last falling edge at or before 2.05 us ({nclk} pulses: 41 at 20 MHz,
* 51 at 25 MHz), once calibrated (cal_done at 1.676 and 1.381 us), as a chip
* may gate its calibration clock; the source's difference and tone run to
* 2.05 us with the clock (failure note 105)
.param nclk={floor(2.05e-6*fclk + 0.5)}
Vclk fx_clk 0 pulse(0 {vdd} {0.5/fclk} 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk} {nclk})
Rclk fx_clk clk 50
Ven fx_en 0 pwl(0 0 100n 0 100.2n {vdd})
Ren fx_en en 50
* the logic, driving the IP's digital inputs through 200 ohm
* recalibration and a forced code are not used here: recal, force_en and the
* forced code tied low; the read port (lc0..lc5) is left open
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
save v(fx_fclk) v(outp) v(outm) v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
if xsweep > 0.5
  tran 2n 2.75u 0 20n
else
  tran 2n 2.35u 0 20n
end
let vd = (v(outp) - v(outm))*1000
meas tran tdone when v(cal_done)=0.9 rise=1
let done_us = (tdone - 100.1n)*1e6
echo "done_us = $&done_us"
meas tran fclkv find v(fx_fclk) at=1u
let rawto = 0.19e-6 + 17/fclkv
meas tran raw avg vd from=0.7u to=$&rawto
meas tran offin avg vd from=1.7u to=2.0333u
meas tran off07 avg vd from=2.15u to=2.35u
let offset_raw_mv = abs(raw)
let offset_mv = abs(off07)
echo "offset_raw_mv = $&offset_raw_mv"
echo "offset_raw_signed_mv = $&raw"
echo "offset_mv = $&offset_mv"
if xsweep > 0.5
  meas tran off00 avg vd from=2.45u to=2.55u
  meas tran offm07 avg vd from=2.65u to=2.75u
  let offset_x0_mv = abs(off00)
  let offset_xm07_mv = abs(offm07)
  echo "offset_x0_mv = $&offset_x0_mv"
  echo "offset_xm07_mv = $&offset_xm07_mv"
end
echo "offset_signed_mv = $&off07"
echo "offset_in_mv = $&offin"
meas tran b0 find v(t0) at=2.3u
meas tran b1 find v(t1) at=2.3u
meas tran b2 find v(t2) at=2.3u
meas tran b3 find v(t3) at=2.3u
meas tran b4 find v(t4) at=2.3u
meas tran b5 find v(t5) at=2.3u
let code = (b0 gt 0.9) + 2*(b1 gt 0.9) + 4*(b2 gt 0.9) + 8*(b3 gt 0.9) + 16*(b4 gt 0.9) + 32*(b5 gt 0.9)
echo "code = $&code"
.endc
.end
