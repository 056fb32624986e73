* stab: every feedback loop of the IP, on the whole IP (badge_loops, every
* block as transistors) at x = +0.7, signal mode.
* 1) OUT's common-mode loop, opened between the error amplifier's output cmo
*    and the PMOS load gates pg, which badge joins: Middlebrook's general
*    injection (Tian's two runs), done as two copies of the IP in one AC
*    analysis: copy 1 injects a series voltage at the break
*    (Tv = -v(cmo)/v(pg)), copy 2 a shunt current into cmo
*    (Ti = (1 - iy)/iy, iy the current into pg); T = (Tv Ti - 1)/(Tv + Ti + 2).
* 2) CTL's local loops (flipped voltage followers inside the core, which has no
*    port to open them): closed-loop step of 20 mV on ctlp (0.2 ns edge) in
*    copy 1; benches/stab_step.py turns the overshoot of each loop's output
*    (the mirror gates gnm and gnp) into a phase margin, as for a second-order
*    loop, and prints pm_min_deg over every loop with the method of each.
* 3) badge_bias's v12 buffer (a two-stage Miller amplifier in unity gain,
*    inside the bias block): closed-loop step in copy 2, whose reference
*    current steps by 2 % (0.4 uA into iref, 0.2 ns edge) at 100 ns, so that
*    vr12 and with it v12 step by about 24 mV; stab_step.py reads v12's
*    overshoot as for CTL's loops (copy 2's AC injection is idle in the
*    transient). The step reaches vr12 through the reference mirrors with a
*    time constant of about 40 ns (tt), slower than the buffer, so this
*    margin bounds the loop loosely: a loop near instability still rings
*    on it, a modest loss of margin may not show. The buffer's loop gain
*    by double injection in a scratch deck, outside CI, gave 66-87 deg
*    (failure note 68).
* 4) S2's tail-replica loop (badge_gcp: the master XMpt on gpt feeds rt, the
*    replica pair XMrp/XMrm from rt back into gpt, which CTL sinks by
*    Ib(1+x)): no port opens it, and the extraction keeps only the core's
*    labelled nets, so it gets a closed-loop step: copy 1's gpt takes a 1.7 uA
*    current step (2 % of the sink, 0.2 ns edge) at 200 ns, once CTL's step
*    has settled, and stab_step.py reads the overshoot of rt (the extracted
*    core's net xs2_rt; a --schematic run names it xs2.rt, so this deck
*    runs on the extraction only), the loop's inner node. Current into gpt reaches rt
*    through the master's gm and rt's own pole (about 2 GHz), with no zero,
*    so rt's step is the closed loop's two poles alone and its overshoot
*    gives the margin as for a second-order loop; a loop with a third pole
*    nearby would read optimistic. gnm and gnp are judged 100-200 ns, before
*    that step ('step_window' lines below); every other signal from its step
*    to the end of the run.
.include ../netlist/badge.spice
Vdd vdd 0 {vdd}
Vbg fx_bg 0 1.2
XRref fx_bg fx_rr 0 sky130_fd_pr__res_high_po w=1 l=183.5 mult=1
Vrsense fx_rr 0 0
Vocm fx_ocm 0 0.9
Vip fx_ip 0 1.0
Vim fx_im 0 1.0
.include include/drive_static.sp
* trim at mid-code 32 on both copies
Vhi fx_hi 0 {vdd}
Vlo fx_lo 0 0
* gain control x = +0.7; copy 1's ctlp steps by 20 mV at 100 ns
* (through 1 kohm a pin: the AGC's output impedance, review F7)
Vcp1 fx_cp1 0 pwl(0 1.25 100n 1.25 100.2n 1.27)
Vcp2 fx_cp2 0 1.25
Vcn fx_cn 0 0.55
Rcp1 fx_cp1 ctlp1 1k
Rcp2 fx_cp2 ctlp2 1k
Rcn1 fx_cn ctln1 1k
Rcn2 fx_cn ctln2 1k

* copy 1: series voltage injection at the break, + side on pg
Fref1 0 iref1 Vrsense 1
Rocm1 fx_ocm vocm1 1k
Rip1 fx_ip inp1 100
Rim1 fx_im inm1 100
Clp1 outp1 0 0.4p
Clm1 outm1 0 0.4p
Vinj1 pg1 cmo1 dc 0 ac 1
* S2's replica loop: current step into gpt (a net of the extracted core)
Igpt1 0 x1.xcore.gpt pwl(0 0 200n 0 200.2n 1.7u)
X1 vdd 0 inp1 inm1 outp1 outm1 vocm1 ctlp1 ctln1 iref1 en clk cal cmpen fx_lo fx_lo fx_lo fx_lo fx_lo fx_hi cmp1 ok1 cmo1 pg1 badge_loops

* copy 2: shunt current injection into cmo, the break closed by a 0 V source
Fref2 0 iref2 Vrsense 1
Istep2 0 iref2 pwl(0 0 100n 0 100.2n 0.4u)
Rocm2 fx_ocm vocm2 1k
Rip2 fx_ip inp2 100
Rim2 fx_im inm2 100
Clp2 outp2 0 0.4p
Clm2 outm2 0 0.4p
Vinj2 pg2 cmo2 dc 0
Iinj2 0 cmo2 dc 0 ac 1
X2 vdd 0 inp2 inm2 outp2 outm2 vocm2 ctlp2 ctln2 iref2 en clk cal cmpen fx_lo fx_lo fx_lo fx_lo fx_lo fx_hi cmp2 ok2 cmo2 pg2 badge_loops

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(cmo1) v(pg1) i(Vinj2)
ac dec 50 1e3 1e10
let tv = -v(cmo1) / v(pg1)
let iy = -i(Vinj2)
let ti = (1 - iy) / iy
let tcm = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(tcm)
let tph = 180 / pi * cph(tcm)
meas ac t0_db find vdb(tcm) at=1e3
meas ac ugf when tmag=1 fall=1
meas ac ph_ugf find tph when tmag=1 fall=1
let pm_cmfb_deg = 180 + ph_ugf
let ugf_cmfb_mhz = ugf / 1e6
echo "cmfb_t0_db = $&t0_db"
echo "ugf_cmfb_mhz = $&ugf_cmfb_mhz"
echo "pm_cmfb_deg = $&pm_cmfb_deg"
save v(x1.gnm) v(x1.gnp) v(x2.v12) v(x1.xcore.xs2_rt)
tran 0.02n 300n 50n 0.05n
let gnm = v(x1.gnm)
let gnp = v(x1.gnp)
let v12 = v(x2.v12)
let rt = v(x1.xcore.xs2_rt)
wrdata stab_step.txt gnm gnp v12 rt
echo "step_window gnm 100e-9 200e-9"
echo "step_window gnp 100e-9 200e-9"
echo "step_window rt 200e-9 300e-9"
.endc
.end
