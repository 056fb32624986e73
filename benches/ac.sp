* ac: whole VGA, gain and -3 dB bandwidth at each x from -0.7 to +0.7 (0.05 steps)
* Every block is transistors; signal mode (cal = 0), trim at mid-code, en high.
* Prints one 'acpt' line a setting for benches/law.py, which prints range_db,
* law_err_db, bw_min_mhz and gd_spread_ns.
.include ../netlist/badge.spice
.include include/fixture.sp
.param xc=0
* Input: CM 1.0 V, 1 V differential AC, through 100 ohm a side.
Vip fx_ip 0 dc 1.0 ac 0.5
Vim fx_im 0 dc 1.0 ac 0.5 180
Rip fx_ip inp 100
Rim fx_im inm 100
.include include/ctl.sp
* Digital inputs held through 50 ohm: en = 1, cal = 0, clk = 0, trim = 32.
.include include/drive_static.sp
.include include/trim_mid.sp
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal t0 t1 t2 t3 t4 t5 cmp bias_ok badge
.control
set noaskquit
foreach xv -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7
  alterparam xc = $xv
  reset
  ac dec 40 1e6 3e9
  let vd = v(outp) - v(outm)
  let g = db(vd)
  let ph = cph(vd)
  let gd = -deriv(ph)/(2*pi)*1e9
  meas ac g0 find g at=1e6
  let gt = g0 - 3
  meas ac bw when g=gt fall=1
  meas ac gd50 find gd at=50e6
  echo "acpt x=$xv gain_db=$&g0 bw_hz=$&bw gd50_ns=$&gd50"
end
.endc
.end
