* core: badge_core alone, gain and bandwidth against x (design bench)
.include ../../netlist/badge_core.spice
.param xc=0
Vdd vdd 0 {vdd}
* bias stand-ins outside the IP
Iibc vdd ibc 20u
Vv12 v12 0 1.2
Vitr itr 0 1.2
* input: CM 1.0 V through 100 ohm a side
Vip ips 0 dc 1.0 ac 0.5
Vim ims 0 dc 1.0 ac 0.5 180
Rip ips gp 100
Rim ims gm 100
* control, CM 0.9 V
Vcp ctlp 0 {0.9+xc/2}
Vcn ctln 0 {0.9-xc/2}
* OUT's input stand-in: 150 fF a side
Cop o2p 0 150f
Com o2m 0 150f
* gpt/gptg, dp/dpg and dm/dmg, the two sides of S2's tail-replica loop and of
* CTL's follower loops, joined as badge joins them
Xdut vdd 0 gp gm o2p o2m ctlp ctln v12 ibc itr o1p o1m gnp gnm gpt gpt dp dp dm dm badge_core
.control
set noaskquit
foreach xv -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7
  alterparam xc = $xv
  reset
  op
  let o1 = (v(o1p)+v(o1m))/2
  let o2 = (v(o2p)+v(o2m))/2
  let ls1 = v(xdut.xs1.ls)
  let ls2 = v(xdut.xs2.ls)
  let t1 = v(xdut.xs1.tail)
  let t2 = v(xdut.xs2.tail)
  let sp = v(xdut.xctl.sp)
  let dp = v(xdut.xctl.dp)
  let idd = -i(vdd)*1000
  let id1 = @m.xdut.xs1.xmdp.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
  let id2 = @m.xdut.xs2.xmdp.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
  let it1 = @m.xdut.xs1.xmt.msky130_fd_pr__nfet_01v8[id]*1e6
  let it2 = @m.xdut.xs2.xmt.msky130_fd_pr__pfet_01v8[id]*1e6
  echo "cur x=$xv id1_ua=$&id1 id2_ua=$&id2 tail1_ua=$&it1 tail2_ua=$&it2"
  echo "op x=$xv cm1=$&o1 cm2=$&o2 ls1=$&ls1 ls2=$&ls2 tail1=$&t1 tail2=$&t2 sp=$&sp dp=$&dp idd_ma=$&idd"
  ac dec 20 1e5 3e9
  let g = db(v(o2p)-v(o2m))
  let g1 = db(v(o1p)-v(o1m))
  meas ac g0 find g at=1e6
  meas ac g10 find g1 at=1e6
  let gt = g0 - 3
  meas ac bw when g=gt fall=1
  echo "ac x=$xv gain_db=$&g0 s1_db=$&g10 bw_hz=$&bw"
end
.endc
.end
