* ac: whole VGA, gain and -3 dB bandwidth at each x from -0.7 to +0.7 (0.05 steps)
* Every block is transistors; signal mode (cal = 0), trim at mid-code, en high.
* Prints one 'acpt' line a setting for benches/law.py, which prints range_db,
* law_err_db, bw_min_mhz and gd_spread_ns.
* Then, at x = +0.7 (review R4), one 'acpole' line: the -3 dB frequency of each
* stage's own transfer, its output node over its input node, differentially:
* S1 (o1p - o1m over gp - gm, S1's gates after the input switches), S2
* (o2p - o2m over o1p - o1m) and OUT (outp - outm over o2p - o2m). The nets
* are badge_loops' own, joined to ports of badge_core, so they survive the
* core's extraction. law.py prints them as pole_s1_mhz, pole_s2_mhz and
* pole_out_mhz.
.include ../netlist/badge.spice
.include include/fixture.sp
.param xc=0
* Input: CM vicm (1.0 V; rows at the pin table's ends, 0.95 and 1.05 V, set
* it), 1 V differential AC, through 100 ohm a side.
.param vicm=1.0
Vip fx_ip 0 dc {vicm} ac 0.5
Vim fx_im 0 dc {vicm} ac 0.5 180
Rip fx_ip inp 100
Rim fx_im inm 100
.include include/ctl.sp
* Digital inputs held through 50 ohm: en = 1, cal = 0, clk = 0, trim = 32.
.include include/drive_static.sp
.include include/trim_mid.sp
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal cmpen t0 t1 t2 t3 t4 t5 cmp bias_ok badge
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
alterparam xc = 0.7
reset
ac dec 40 1e6 20e9
let h1 = db((v(xdut.xip.o1p) - v(xdut.xip.o1m))/(v(xdut.xip.gp) - v(xdut.xip.gm)))
let h2 = db((v(xdut.xip.o2p) - v(xdut.xip.o2m))/(v(xdut.xip.o1p) - v(xdut.xip.o1m)))
let h3 = db((v(outp) - v(outm))/(v(xdut.xip.o2p) - v(xdut.xip.o2m)))
meas ac h1_0 find h1 at=1e6
meas ac h2_0 find h2 at=1e6
meas ac h3_0 find h3 at=1e6
let h1_t = h1_0 - 3
let h2_t = h2_0 - 3
let h3_t = h3_0 - 3
meas ac p1 when h1=h1_t fall=1
meas ac p2 when h2=h2_t fall=1
meas ac p3 when h3=h3_t fall=1
echo "acpole x=0.7 s1_db=$&h1_0 s1_hz=$&p1 s2_db=$&h2_0 s2_hz=$&p2 out_db=$&h3_0 out_hz=$&p3"
.endc
.end
