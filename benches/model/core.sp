* model bench, core block: badge_bias + badge_core + badge_trim, no OUT
* S1's gain (o1 over gp) and S2's (o2 over o1) at 1 MHz against x, -0.7 to
* +0.7 in 0.05 steps; each stage's -3 dB frequency at x = +0.7; then the trim
* DAC's step at S2's output, code 0 to 63, at x = -0.7 and +0.7. The bias block feeds the
* core as in the IP; OUT's input pair is a 150 fF stand-in a side (its lvt
* pair, 120/0.15, in saturation) and OUT's bias input (ibo) a copy of its
* reference diode. Input CM 1.0 V through 100 ohm a side, as the ac bench.
* Prints 'mcore', 'mpole' and 'mtrim' lines for benches/model.py.
.include ../../netlist/badge_bias.spice
.include ../../netlist/badge_core.spice
.include ../../netlist/badge_trim.spice
.param xc=0
.param code=32
Vdd vdd 0 {vdd}
.include ../include/iref.sp
Ven fx_en 0 {vdd}
Ren fx_en en 50
Vip fx_ip 0 dc 1.0 ac 0.5
Vim fx_im 0 dc 1.0 ac 0.5 180
Rip fx_ip gp 100
Rim fx_im gm 100
.include ../include/ctl.sp
* trim code, bit k = floor(code/2^k) mod 2, through 50 ohm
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
Xbias vdd 0 iref en bias_ok ibc ibo v12 v10 badge_bias
* gpt/gptg, dp/dpg and dm/dmg, the two sides of S2's tail-replica loop and of
* CTL's follower loops, joined as badge joins them
Xcore vdd 0 gp gm o2p o2m ctlp ctln v12 ibc itr o1p o1m gnp gnm gpt gpt dp dp dm dm badge_core
Xtrim vdd 0 itr t0 t1 t2 t3 t4 t5 o2p o2m badge_trim
* stand-ins: OUT's input pair and its reference diode (outside the block)
Cop o2p 0 150f
Com o2m 0 150f
XMbo ibo ibo 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cbok bias_ok 0 10f
.control
set noaskquit
foreach xv -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7
  alterparam xc = $xv
  reset
  ac lin 1 1e6 1e6
  let g1 = db((v(o1p) - v(o1m))/(v(gp) - v(gm)))
  let g2 = db((v(o2p) - v(o2m))/(v(o1p) - v(o1m)))
  echo "mcore x=$xv s1_db=$&g1 s2_db=$&g2"
end
* each stage's pole where the calibration runs and the bandwidth is least
alterparam xc = 0.7
reset
ac dec 20 1e6 20e9
let h1 = db((v(o1p) - v(o1m))/(v(gp) - v(gm)))
let h2 = db((v(o2p) - v(o2m))/(v(o1p) - v(o1m)))
meas ac p1g find h1 at=1e6
meas ac p2g find h2 at=1e6
let t1 = p1g - 3
let t2 = p2g - 3
meas ac p1 when h1=t1 fall=1
meas ac p2 when h2=t2 fall=1
echo "mpole x=0.7 s1_hz=$&p1 s2_hz=$&p2"
foreach xv -0.7 0.7
  alterparam xc = $xv
  alterparam code = 0
  reset
  op
  let v0 = v(o2p) - v(o2m)
  let cm = (v(o2p) + v(o2m))/2
  set v0s = "$&v0"
  set cms = "$&cm"
  alterparam code = 63
  reset
  op
  let step = (v(o2p) - v(o2m) - $v0s)/63
  let idd = -i(vdd)
  echo "mtrim x=$xv step_v=$&step cm_v=$cms idd_a=$&idd"
end
.endc
.end
