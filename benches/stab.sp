* stab: every feedback loop of the IP, on the whole IP (badge_loops, every
* block as transistors), signal mode (100 ohm sources, 0.4 pF loads, the
* control through 1 kohm a pin), trim code 32; one copy of the IP.
* Each loop is opened at a port pair of its block that badge joins and
* badge_loops keeps apart, with nothing inside the blocks: a drain side
* NAME_d (the node that drives) and a gate side NAME_g (the gates that it
* drives), joined here by a 0 V source VNAME (+ side on NAME_g).
* Middlebrook's general injection (Tian's two runs): one AC analysis with
* VNAME's AC magnitude at one (Tv = -v(NAME_d)/v(NAME_g)), one with a shunt
* current INAME into NAME_d (Ti = (1 - iy)/iy, iy = -i(VNAME), the current
* into the gate side); T = (Tv Ti - 1)/(Tv + Ti + 2). Every other
* injection's magnitude is zero, so each pair of analyses sees one loop.
* Each loop prints its gain at 1 kHz (NAME_t0_db), unity-gain frequency
* (ugf_NAME_mhz) and phase margin (pm_NAME_deg); benches/stab_step.py takes
* every pm_NAME_deg into pm_min_deg.
* 1) cmfb, OUT's common-mode loop, opened between the error amplifier's
*    output cmo and the PMOS load gates pg (badge_out), at x = +0.7.
* 2) gpt, S2's tail-replica loop (badge_gcp: the master XMpt on the gate
*    side gptg feeds rt, the replica pair XMrp/XMrm from rt back into the
*    drain side gpt, which CTL's XMfa sinks by Ib(1+x); review H6), at
*    x = +0.7.
* 3) dm and dp, CTL's flipped voltage followers (badge_ctl: M1's drain dm
*    with Ccm, the level-shifting follower XMfm onto gnp, M2m, sm and back
*    to M1m's source; dp alike onto gnm), opened between M1's drain with its
*    capacitor (dm, dp) and the follower's gates (dmg, dpg), at x = +0.7, 0
*    and -0.7: at +0.7 gnp drives the gates of 36 units and M2m carries
*    Ib(1+x), at -0.7 the p side does. Names dm_xp07, dm_x0, dm_xm07, dp_...
* 4) badge_bias's v12 buffer (a two-stage Miller amplifier in unity gain,
*    inside the bias block): closed-loop step in a transient at x = +0.7,
*    the reference current stepped by 2 % (0.4 uA into iref, 0.2 ns edge)
*    at 100 ns, so that vr12 and with it v12 step by about 24 mV;
*    stab_step.py reads v12's overshoot from its step to the end of the
*    run, 300 ns, as for a second-order loop (its final value still rises
*    after 200 ns, and an earlier end would read it against a lower one).
*    The step reaches vr12 through the reference mirrors with a time
*    constant of about 40 ns (tt), slower than the buffer, so this margin
*    bounds the loop loosely: a loop near instability still rings on it, a
*    modest loss of margin may not show. The buffer's loop gain by double
*    injection in a scratch deck, outside CI, gave 66-87 deg (failure note
*    68).
* Each AC analysis makes a plot of its own, so a measure that fails leaves
* no old value behind: the let that reads it fails, and the run with it.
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
* trim at mid-code 32
Vhi fx_hi 0 {vdd}
Vlo fx_lo 0 0
* gain control, x = +0.7 (the AC analyses alter it to 0 and -0.7), through
* 1 kohm a pin: the AGC's output impedance (review F7)
Vcp fx_cp 0 1.25
Vcn fx_cn 0 0.55
Rcp fx_cp ctlp 1k
Rcn fx_cn ctln 1k
* reference current, with v12's 2 % step at 100 ns for the transient
Fref 0 iref Vrsense 1
Istep 0 iref pwl(0 0 100n 0 100.2n 0.4u)
Rocm fx_ocm vocm 1k
Rip fx_ip inp 100
Rim fx_im inm 100
Clp outp 0 0.4p
Clm outm 0 0.4p
* each loop's break: series source (+ side on the gates) and shunt current
* into the drain side, AC magnitudes zero until an analysis sets one
Vcmfb cmfb_g cmfb_d dc 0 ac 0
Icmfb 0 cmfb_d dc 0 ac 0
Vgpt gpt_g gpt_d dc 0 ac 0
Igpt 0 gpt_d dc 0 ac 0
Vdm dm_g dm_d dc 0 ac 0
Idm 0 dm_d dc 0 ac 0
Vdp dp_g dp_d dc 0 ac 0
Idp 0 dp_d dc 0 ac 0
X1 vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal cmpen fx_lo fx_lo fx_lo fx_lo fx_lo fx_hi cmp ok
+ cmfb_d cmfb_g gpt_d gpt_g dp_d dp_g dm_d dm_g badge_loops

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* the loops probed: break (source suffix), printed name, and ctlp, ctln
set loop = ( cmfb gpt dm dp dm dp dm dp )
set name = ( cmfb gpt dm_xp07 dp_xp07 dm_x0 dp_x0 dm_xm07 dp_xm07 )
set cp = ( 1.25 1.25 1.25 1.25 0.9 0.9 0.55 0.55 )
set cn = ( 0.55 0.55 0.55 0.55 0.9 0.9 1.25 1.25 )
foreach k 1 2 3 4 5 6 7 8
alter vcp dc = $cp[$k]
alter vcn dc = $cn[$k]
set s = $loop[$k]
set nm = $name[$k]
save v({$s}_d) v({$s}_g) i(V{$s})
alter @V{$s}[acmag] = 1
ac dec 50 1e3 1e10
alter @V{$s}[acmag] = 0
let tv = -v({$s}_d) / v({$s}_g)
set pv = $curplot
alter @I{$s}[acmag] = 1
ac dec 50 1e3 1e10
alter @I{$s}[acmag] = 0
let iy = -i(V{$s})
let ti = (1 - iy) / iy
let tl = ({$pv}.tv * ti - 1) / ({$pv}.tv + ti + 2)
let tmag = mag(tl)
let tph = 180 / pi * cph(tl)
meas ac t0_db find vdb(tl) at=1e3
meas ac ugf when tmag=1 fall=1
meas ac ph_ugf find tph when tmag=1 fall=1
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf / 1e6
echo "{$nm}_t0_db = $&t0_db"
echo "ugf_{$nm}_mhz = $&ugf_mhz"
echo "pm_{$nm}_deg = $&pm_deg"
end
* v12's step, at x = +0.7
alter vcp dc = 1.25
alter vcn dc = 0.55
save v(x1.v12)
* steps of at most 0.2 ns: ngspice's truncation error still takes short
* steps on the 0.2 ns edge and on any ringing (failure note 107)
tran 0.02n 300n 50n 0.2n
let v12 = v(x1.v12)
wrdata stab_step.txt v12
.endc
.end
