* ac3: the datasheet's AC responses of the whole VGA at x = -0.7, 0 and +0.7
* (not a sign-off bench: no row reads it; make datasheet-curves runs it at tt).
* The circuit and its surroundings are the ac bench's: every block
* transistors (badge_core as its extraction), signal mode (cal = 0), trim at
* mid-code, en high, 1 V differential AC through 100 ohm a side, 0.4 pF on
* each output. For each x it writes ac_<tag>.dat in the run's folder
* (frequency, gain in dB and phase in degrees of outp - outm over the source)
* and prints gain_<tag>_db (at 1 MHz) and bw_<tag>_mhz (-3 dB from 1 MHz),
* tag = xm07, x0, x07.
.include ../../netlist/badge.spice
.include ../include/fixture.sp
.param xc=0
Vip fx_ip 0 dc 1.0 ac 0.5
Vim fx_im 0 dc 1.0 ac 0.5 180
Rip fx_ip inp 100
Rim fx_im inm 100
.include ../include/ctl.sp
.include ../include/drive_static.sp
.include ../include/trim_mid.sp
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal cmpen t0 t1 t2 t3 t4 t5 cmp bias_ok badge
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save outp outm
foreach xv -0.7 0 0.7
  if $xv < 0
    set tag = xm07
  else
    if $xv > 0
      set tag = x07
    else
      set tag = x0
    end
  end
  alterparam xc = $xv
  reset
  ac dec 40 1e5 3e9
  let vd = v(outp) - v(outm)
  let gain_db = db(vd)
  let phase_deg = cph(vd)*180/pi
  meas ac g0 find gain_db at=1e6
  let gt = g0 - 3
  meas ac bw when gain_db=gt fall=1
  let bwm = bw/1e6
  echo gain_{$tag}_db = $&g0
  echo bw_{$tag}_mhz = $&bwm
  wrdata ac_{$tag}.dat gain_db phase_deg
end
.endc
.end
