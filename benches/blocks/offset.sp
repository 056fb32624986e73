* offset: the whole IP in signal mode, operating points only (design bench,
* no row reads it): how the output offset and the trim's step move with x, per
* mismatch sample, so that the residual after one calibration at x = +0.7 can
* be computed without the cal bench's transient (review G2).
* At x = +0.7, +0.35, 0, -0.35 and -0.7 it prints one 'offpt' line for each of
*   code 32, no input difference      (the offset before trim)
*   code 32, 1 mV of input difference (the DC gains to o1, o2 and out)
*   codes 16 and 48                   (the trim's step: (out48 - out16) / 32)
* with o1 = v(o1p) - v(o1m) (S1's outputs), o2 = v(o2p) - v(o2m) (OUT's input)
* and out = v(outp) - v(outm), all in mV, and itr_ua, the trim reference's
* current (the trim DAC's diode XMRD). Then, from the code that an ideal
* calibration at x = +0.7 picks (32 - out32(+0.7)/step(+0.7), unrounded), it
* prints the residual at each x, out32(x) + (code - 32) step(x):
*   resid_x0_mv, resid_xm07_mv, resid_x035_mv, resid_xm035_mv   (signed)
*   raw_x07_mv, raw_x0_mv, raw_xm07_mv   out32 at those x (signed, before trim)
*   step_x07_mv, step_x0_mv, step_xm07_mv   the trim's step a code
*   itr_x07_ua, itr_x0_ua, itr_xm07_ua   the trim reference current
.include ../../netlist/badge.spice
.include ../include/fixture.sp
.param code=32
.param vdif=0
Vip fx_ip 0 {1.0+vdif/2}
Vim fx_im 0 {1.0-vdif/2}
Rip fx_ip inp 100
Rim fx_im inm 100
.param xc=0.7
.include ../include/ctl.sp
.include ../include/drive_static.sp
* trim code, bit k = floor(code/2^k) mod 2, driven through 50 ohm
Vt0 fx_t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 fx_t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 fx_t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 fx_t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 fx_t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt5 fx_t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rt0 fx_t0 t0 50
Rt1 fx_t1 t1 50
Rt2 fx_t2 t2 50
Rt3 fx_t3 t3 50
Rt4 fx_t4 t4 50
Rt5 fx_t5 t5 50
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal cmpen t0 t1 t2 t3 t4 t5 cmp bias_ok badge
.control
set noaskquit
* each figure a list over the five x (ngspice's vectors live in one op's
* plot, so the lists are kept as variables)
set raws = ( )
set steps = ( )
set itrs = ( )
foreach xv 0.7 0.35 0 -0.35 -0.7
  alterparam xc = $xv
  alterparam vdif = 0
  alterparam code = 32
  reset
  op
  let o1 = (v(xdut.xip.o1p) - v(xdut.xip.o1m))*1000
  let o2 = (v(xdut.xip.o2p) - v(xdut.xip.o2m))*1000
  let ou = (v(outp) - v(outm))*1000
  let it = @m.xdut.xip.xtrim.xmrd.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
  set its = "$&it"
  echo "offpt x=$xv code=32 vdif_mv=0 o1_mv=$&o1 o2_mv=$&o2 out_mv=$&ou itr_ua=$its"
  set raws = ( $raws $&ou )
  set itrs = ( $itrs $its )
  alterparam vdif = 1m
  reset
  op
  let o1 = (v(xdut.xip.o1p) - v(xdut.xip.o1m))*1000
  let o2 = (v(xdut.xip.o2p) - v(xdut.xip.o2m))*1000
  let ou = (v(outp) - v(outm))*1000
  echo "offpt x=$xv code=32 vdif_mv=1 o1_mv=$&o1 o2_mv=$&o2 out_mv=$&ou itr_ua=$its"
  alterparam vdif = 0
  alterparam code = 16
  reset
  op
  let o1 = (v(xdut.xip.o1p) - v(xdut.xip.o1m))*1000
  let o2 = (v(xdut.xip.o2p) - v(xdut.xip.o2m))*1000
  let ou = (v(outp) - v(outm))*1000
  set o16 = "$&ou"
  echo "offpt x=$xv code=16 vdif_mv=0 o1_mv=$&o1 o2_mv=$&o2 out_mv=$&ou itr_ua=$its"
  alterparam code = 48
  reset
  op
  let o1 = (v(xdut.xip.o1p) - v(xdut.xip.o1m))*1000
  let o2 = (v(xdut.xip.o2p) - v(xdut.xip.o2m))*1000
  let ou = (v(outp) - v(outm))*1000
  echo "offpt x=$xv code=48 vdif_mv=0 o1_mv=$&o1 o2_mv=$&o2 out_mv=$&ou itr_ua=$its"
  let st = (ou - $o16)/32
  set steps = ( $steps $&st )
end
let cal_code = 32 - $raws[1]/$steps[1]
let resid_x035_mv = $raws[2] + (cal_code - 32)*$steps[2]
let resid_x0_mv = $raws[3] + (cal_code - 32)*$steps[3]
let resid_xm035_mv = $raws[4] + (cal_code - 32)*$steps[4]
let resid_xm07_mv = $raws[5] + (cal_code - 32)*$steps[5]
let raw_x07_mv = $raws[1]
let raw_x0_mv = $raws[3]
let raw_xm07_mv = $raws[5]
let step_x07_mv = $steps[1]
let step_x0_mv = $steps[3]
let step_xm07_mv = $steps[5]
let itr_x07_ua = $itrs[1]
let itr_x0_ua = $itrs[3]
let itr_xm07_ua = $itrs[5]
echo "cal_code = $&cal_code"
echo "resid_x035_mv = $&resid_x035_mv"
echo "resid_x0_mv = $&resid_x0_mv"
echo "resid_xm035_mv = $&resid_xm035_mv"
echo "resid_xm07_mv = $&resid_xm07_mv"
echo "raw_x07_mv = $&raw_x07_mv"
echo "raw_x0_mv = $&raw_x0_mv"
echo "raw_xm07_mv = $&raw_xm07_mv"
echo "step_x07_mv = $&step_x07_mv"
echo "step_x0_mv = $&step_x0_mv"
echo "step_xm07_mv = $&step_xm07_mv"
echo "itr_x07_ua = $&itr_x07_ua"
echo "itr_x0_ua = $&itr_x0_ua"
echo "itr_xm07_ua = $&itr_xm07_ua"
.endc
.end
