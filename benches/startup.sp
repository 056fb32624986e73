* startup: whole IP from a supply ramp (0 to vdd in 100 ns), then en rising
* at 200 ns, falling at 1200 ns and rising again at 1400 ns (0.2 ns edges,
* 50 ohm), run to 2400 ns; signal mode (cal = 0), trim = 32. One such run at
* each of x = 0, +0.7 and -0.7 (review F4).
* For each x the deck first takes an operating point with the supply and en
* up (the sources' dc values), at the same corner and x, then the transient
* (the sources' pwl), and writes startup_x<x>.txt: en and every bias and
* common-mode node. benches/settle.py reads those files and the lines
* 'startup_record' and 'startup_signal' below from the log, and prints
* settle_ns, the worst over the three x and both enables: from each en edge
* until every node stays within max(floor, 1 %) of its final value (its mean
* over the last 100 ns before en falls or the run ends), and it fails the run
* when a final value lies outside its window:
*   cm_out  vocm +- 20 mV (design; vocm is 0.9 V through 1 kohm, no current)
*   v12     1.2 V +- 50 mV, v10 1.0 V +- 50 mV (design: the architecture's levels)
*   the rest against this operating point, within twice the settling band
*   (settle.py): the bias currents i_ibc and i_ibo (drain currents of
*   badge_bias's output copies, which stays schematic so that its device
*   names hold; floor 0.2 uA), the core's bias gate ibc and
*   OUT's ibo, CTL's mirror gates gnp and gnm (ports of badge_core), S1's,
*   S2's and OUT's output common modes, OUT's CMFB output cmo, and the trim
*   DAC's reference itr (a badge_loops net) and its sinks' gate line nref
*   (inside badge_trim, which stays schematic) (floor 5 mV).
.include ../netlist/badge.spice
Vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
.include include/iref.sp
.include include/loads.sp
Vip fx_ip 0 1.0
Vim fx_im 0 1.0
Rip fx_ip inp 100
Rim fx_im inm 100
.param xc=0
.include include/ctl.sp
Ven fx_en 0 dc {vdd} pwl(0 0 200n 0 200.2n {vdd} 1200n {vdd} 1200.2n 0 1400n 0 1400.2n {vdd})
Ren fx_en en 50
.include include/idle.sp
.include include/trim_mid.sp
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal cmpen t0 t1 t2 t3 t4 t5 cmp bias_ok badge
.control
set noaskquit
set wr_singlescale
set wr_vecnames
foreach xv 0 0.7 -0.7
  alterparam xc = $xv
  reset
  * saved after each reset, so that the device currents are kept in the transient
  save v(en) v(outp) v(outm) v(xdut.xip.o2p) v(xdut.xip.o2m) v(xdut.xip.o1p) v(xdut.xip.o1m) v(xdut.xip.ibc) v(xdut.xip.ibo) v(xdut.xip.v12) v(xdut.xip.v10) v(xdut.cmo) v(xdut.xip.gnp) v(xdut.xip.gnm) @m.xdut.xip.xbias.xmpbc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xip.xbias.xmpbo.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.xip.itr) v(xdut.xip.xtrim.nref)
  * operating point, supply and en up: the expected values
  op
  let cm_out = (v(outp)+v(outm))/2
  let cm_o2 = (v(xdut.xip.o2p)+v(xdut.xip.o2m))/2
  let cm_o1 = (v(xdut.xip.o1p)+v(xdut.xip.o1m))/2
  let i_ibc = abs(@m.xdut.xip.xbias.xmpbc.msky130_fd_pr__pfet_01v8_lvt[id])
  let i_ibo = abs(@m.xdut.xip.xbias.xmpbo.msky130_fd_pr__pfet_01v8_lvt[id])
  let ibc = v(xdut.xip.ibc)
  let ibo = v(xdut.xip.ibo)
  let cmo = v(xdut.cmo)
  let gnp = v(xdut.xip.gnp)
  let gnm = v(xdut.xip.gnm)
  let itr = v(xdut.xip.itr)
  let nref = v(xdut.xip.xtrim.nref)
  echo "startup_record x=$xv file=startup_x{$xv}.txt enables=2"
  echo "startup_signal x=$xv name=cm_out floor=5e-3 lo=0.88 hi=0.92"
  echo "startup_signal x=$xv name=v12 floor=5e-3 lo=1.15 hi=1.25"
  echo "startup_signal x=$xv name=v10 floor=5e-3 lo=0.95 hi=1.05"
  echo "startup_signal x=$xv name=i_ibc floor=0.2e-6 op=$&i_ibc"
  echo "startup_signal x=$xv name=i_ibo floor=0.2e-6 op=$&i_ibo"
  echo "startup_signal x=$xv name=ibc floor=5e-3 op=$&ibc"
  echo "startup_signal x=$xv name=ibo floor=5e-3 op=$&ibo"
  echo "startup_signal x=$xv name=gnp floor=5e-3 op=$&gnp"
  echo "startup_signal x=$xv name=gnm floor=5e-3 op=$&gnm"
  echo "startup_signal x=$xv name=cm_o1 floor=5e-3 op=$&cm_o1"
  echo "startup_signal x=$xv name=cm_o2 floor=5e-3 op=$&cm_o2"
  echo "startup_signal x=$xv name=cmo floor=5e-3 op=$&cmo"
  echo "startup_signal x=$xv name=itr floor=5e-3 op=$&itr"
  echo "startup_signal x=$xv name=nref floor=5e-3 op=$&nref"
  * transient from the supply ramp; steps of at most 2 ns (1 ns before:
  * settle_ns 390.1 to 389.2 ns at tt, within the old step, each node's
  * time within 1 ns; signoff sim startup --corner tt, before and after)
  tran 0.2n 2400n 0 2n
  let en = v(en)
  let cm_out = (v(outp)+v(outm))/2
  let cm_o2 = (v(xdut.xip.o2p)+v(xdut.xip.o2m))/2
  let cm_o1 = (v(xdut.xip.o1p)+v(xdut.xip.o1m))/2
  let i_ibc = abs(@m.xdut.xip.xbias.xmpbc.msky130_fd_pr__pfet_01v8_lvt[id])
  let i_ibo = abs(@m.xdut.xip.xbias.xmpbo.msky130_fd_pr__pfet_01v8_lvt[id])
  let ibc = v(xdut.xip.ibc)
  let ibo = v(xdut.xip.ibo)
  let v12 = v(xdut.xip.v12)
  let v10 = v(xdut.xip.v10)
  let cmo = v(xdut.cmo)
  let gnp = v(xdut.xip.gnp)
  let gnm = v(xdut.xip.gnm)
  let itr = v(xdut.xip.itr)
  let nref = v(xdut.xip.xtrim.nref)
  wrdata startup_x{$xv}.txt en cm_out v12 v10 i_ibc i_ibo ibc ibo gnp gnm cm_o1 cm_o2 cmo itr nref
end
.endc
.end
