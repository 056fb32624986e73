* stab: every feedback loop of the IP, on the whole IP (badge_loops, every
* block as transistors) at x = +0.7, signal mode.
* 1) OUT's common-mode loop, opened between the error amplifier's output cmo
*    and the PMOS load gates pg, which badge joins: Middlebrook's general
*    injection (Tian's two runs), done as two copies of the IP in one AC
*    analysis: copy 1 injects a series voltage at the break
*    (Tv = -v(cmo)/v(pg)), copy 2 a shunt current into cmo
*    (Ti = (1 - iy)/iy, iy the current into pg); T = (Tv Ti - 1)/(Tv + Ti + 2).
* 2) S2's tail-replica loop (badge_gcp: the master XMpt on the gate side gptg
*    feeds rt, the replica pair XMrp/XMrm from rt back into the drain side
*    gpt, which CTL's XMfa sinks by Ib(1+x)), opened between the ports gpt
*    and gptg, which badge joins (review H6): the same double injection in
*    the same two copies, a series voltage between gpt and gptg in copy 1
*    (+ side on gptg) and a shunt current into gpt in copy 2. A second AC
*    analysis, with the CMFB injections' AC magnitudes altered to zero and
*    these to one, keeps the two loops apart; each analysis prints its
*    loop's gain at 1 kHz, unity-gain frequency and phase margin. (The
*    closed-loop step of 1.7 uA into gpt that this replaces read 60.9 deg
*    from rt's overshoot at tt, where the loop has 85.8 deg.)
* 3) CTL's local loops (flipped voltage followers inside the core, which has no
*    port to open them): closed-loop step of 20 mV on ctlp (0.2 ns edge) in
*    copy 1; benches/stab_step.py turns the overshoot of each loop's output
*    (the mirror gates gnm and gnp) into a phase margin, as for a second-order
*    loop, and prints pm_min_deg over every loop with the method of each.
* 4) badge_bias's v12 buffer (a two-stage Miller amplifier in unity gain,
*    inside the bias block): closed-loop step in copy 2, whose reference
*    current steps by 2 % (0.4 uA into iref, 0.2 ns edge) at 100 ns, so that
*    vr12 and with it v12 step by about 24 mV; stab_step.py reads v12's
*    overshoot as for CTL's loops (the AC injections are idle in the
*    transient). The step reaches vr12 through the reference mirrors with a
*    time constant of about 40 ns (tt), slower than the buffer, so this
*    margin bounds the loop loosely: a loop near instability still rings
*    on it, a modest loss of margin may not show. The buffer's loop gain
*    by double injection in a scratch deck, outside CI, gave 66-87 deg
*    (failure note 68).
* gnm and gnp are judged 100-200 ns ('step_window' lines below), v12 from its
* step to the end of the run, 300 ns: its final value still rises after
* 200 ns, and an earlier end would read it against a lower one.
* No probe reaches inside the core, so the deck runs on the schematic
* (--schematic) as on the extraction.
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
* S2's replica loop: series voltage at its break, + side on the gates (gptg)
Vgpt1 gptg1 gpt1 dc 0 ac 0
X1 vdd 0 inp1 inm1 outp1 outm1 vocm1 ctlp1 ctln1 iref1 en clk cal cmpen fx_lo fx_lo fx_lo fx_lo fx_lo fx_hi cmp1 ok1 cmo1 pg1 gpt1 gptg1 badge_loops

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
* S2's replica loop: shunt current into the drain side gpt, the break closed
Vgpt2 gptg2 gpt2 dc 0
Igpt2 0 gpt2 dc 0 ac 0
X2 vdd 0 inp2 inm2 outp2 outm2 vocm2 ctlp2 ctln2 iref2 en clk cal cmpen fx_lo fx_lo fx_lo fx_lo fx_lo fx_hi cmp2 ok2 cmo2 pg2 gpt2 gptg2 badge_loops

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
* S2's replica loop: the CMFB injections off, this loop's on
alter @Vinj1[acmag] = 0
alter @Iinj2[acmag] = 0
alter @Vgpt1[acmag] = 1
alter @Igpt2[acmag] = 1
save v(gpt1) v(gptg1) i(Vgpt2)
ac dec 50 1e3 1e10
let tv_g = -v(gpt1) / v(gptg1)
let iy_g = -i(Vgpt2)
let ti_g = (1 - iy_g) / iy_g
let tgpt = (tv_g * ti_g - 1) / (tv_g + ti_g + 2)
let tmag_g = mag(tgpt)
let tph_g = 180 / pi * cph(tgpt)
meas ac t0g_db find vdb(tgpt) at=1e3
meas ac ugf_g when tmag_g=1 fall=1
meas ac ph_ugf_g find tph_g when tmag_g=1 fall=1
let pm_gpt_deg = 180 + ph_ugf_g
let ugf_gpt_mhz = ugf_g / 1e6
echo "gpt_t0_db = $&t0g_db"
echo "ugf_gpt_mhz = $&ugf_gpt_mhz"
echo "pm_gpt_deg = $&pm_gpt_deg"
save v(x1.gnm) v(x1.gnp) v(x2.v12)
* steps of at most 0.2 ns (0.05 ns before): ngspice's truncation error still
* takes short steps on the 0.2 ns edges and the loops' ringing; every margin
* within 0.08 deg of the 0.05 ns runs at the five corners (ff_cold's gnp the
* most: overshoot 0.759 to 0.790 %), in a third of the time (failure note 107)
tran 0.02n 300n 50n 0.2n
let gnm = v(x1.gnm)
let gnp = v(x1.gnp)
let v12 = v(x2.v12)
wrdata stab_step.txt gnm gnp v12
echo "step_window gnm 100e-9 200e-9"
echo "step_window gnp 100e-9 200e-9"
.endc
.end
