* op: whole VGA operating points in signal mode, trim at mid-code, inputs at
* their 1.0 V common mode (0.95 V, the low end, for the margins).
* For benches/opcheck.py: at x = -0.7, 0, +0.7 and +0.8 the S1 and S2 diode
* currents (review R1, R2); at x = -0.7 and +0.7 every MOS device of the core
* and OUT with its id, vds and vdsat (review R5); CTL's M2 and Ib sources at
* x = -1.0 and +1.0 too (review R6); and the reference current iref.
.include ../netlist/badge.spice
.include include/fixture.sp
.param xc=0
Vip fx_ip 0 0.95
Vim fx_im 0 0.95
Rip fx_ip inp 100
Rim fx_im inm 100
.include include/ctl.sp
.include include/drive_static.sp
.include include/trim_mid.sp
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal t0 t1 t2 t3 t4 t5 cmp bias_ok badge
.control
set noaskquit
set width=400
foreach xv -1.0 -0.7 0 0.7 0.8 1.0
  alterparam xc = $xv
  reset
  op
  let iref = i(vrsense)*1e6
  let d1 = @m.xdut.xip.xcore.xs1.xmdp.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
  let d2 = @m.xdut.xip.xcore.xs2.xmdp.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
  echo "opdiode x=$xv iref_ua=$&iref s1_ua=$&d1 s2_ua=$&d2"
  echo "opshow x=$xv"
  show m : id vds vdsat
  echo "opshow end"
end
.endc
.end
