* model bench, whole circuit: the transistors' gain at 1 MHz against x, -0.7
* to +0.7 in 0.05 steps, in signal mode (cal = 0, trim at mid-code 32), with
* the same fixture as the ac bench (100 ohm a side at the input, 0.4 pF and
* vocm through 1 kohm at the output, the control through 1 kohm a pin).
* Prints 'mwhole' lines for benches/model.py.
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
foreach xv -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7
  alterparam xc = $xv
  reset
  ac lin 1 1e6 1e6
  let g = db(v(outp) - v(outm))
  echo "mwhole x=$xv gain_db=$&g"
end
.endc
.end
