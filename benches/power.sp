* power: whole IP, supply current averaged over a settled transient, at
* x = -0.7, 0 and +0.7. The core's currents grow with x (S1's level shift
* carries a copy of Ib(1+x) that makes Voff1 track x, and every tail and
* steering source is one), so the row names no gain setting and is judged at
* the worst of the three.
* Each run: supply ramp 0 to vdd in 100 ns, en at 150 ns, signal mode (cal = 0,
* comparator idle), trim = 32, inputs at their 1.0 V common mode; the average
* runs from 900 ns to 1200 ns.
* One 'powerpt' line a setting; benches/powerx.py prints power_mw (the
* largest of the three), power_worst_x (its x), idd_ma (vdd's current there)
* and power_xm07_mw, power_x0_mw, power_x07_mw.
.include ../netlist/badge.spice
Vdd vdd 0 pwl(0 0 100n {vdd})
.include include/iref.sp
.include include/loads.sp
Vip fx_ip 0 1.0
Vim fx_im 0 1.0
Rip fx_ip inp 100
Rim fx_im inm 100
.param xc=0
.include include/ctl.sp
Ven fx_en 0 pwl(0 0 150n 0 150.2n {vdd})
Ren fx_en en 50
.include include/idle.sp
.include include/trim_mid.sp
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal cmpen t0 t1 t2 t3 t4 t5 cmp bias_ok badge
.control
set noaskquit
save i(vdd) v(vdd)
* iref is fed from the bench's ground (Fref), as the chip's bias generator
* would from its own supply: vdd carries the IP's current alone. Each
* measure is unlet first, so that one that fails leaves no old value behind
* and its line fails benches/powerx.py.
foreach xv -0.7 0 0.7
  alterparam xc = $xv
  reset
  tran 0.5n 1200n 0 2n
  let ip = -i(vdd)
  unlet idd_avg vdd_avg
  meas tran idd_avg avg ip from=900n to=1200n
  meas tran vdd_avg avg v(vdd) from=900n to=1200n
  let pw = idd_avg*vdd_avg*1000
  let ima = idd_avg*1000
  echo "powerpt x=$xv idd_ma=$&ima power_mw=$&pw"
end
.endc
.end
