* core_range: the drawn core alone (badge_core), gain from gp/gm to o2p/o2m at
* x = -0.7 and +0.7, loaded by OUT's input; prints core_range_db, and
* core_bw_mhz, the -3 dB frequency of that gain at x = +0.7 (S1's and S2's
* poles together, where the whole IP's bandwidth is least).
.param xc=0
Vdd vdd 0 {vdd}
* ---- bias fixtures outside the IP
* ibc: 20 uA sourced in, from a bandgap voltage over the kit's poly as on the
* chip (badge_bias mirrors iref 1:1), so it follows 1/R of res_high_po
Vbg fx_bg 0 1.2
XRref fx_bg fx_rr 0 sky130_fd_pr__res_high_po w=1 l=183.5 mult=1
Vrsense fx_rr 0 0
Fibc 0 ibc Vrsense 1
* v12: badge_bias's 1.2 V level; itr: the trim DAC's PMOS diode holds it near 1.2 V
Vv12 v12 0 1.2
Vitr itr 0 1.2
* ---- input: CM 1.0 V through 100 ohm a side, 1 V differential AC
Vip fx_ip 0 dc 1.0 ac 0.5
Vim fx_im 0 dc 1.0 ac 0.5 180
Rip fx_ip gp 100
Rim fx_im gm 100
* ---- control: CM 0.9 V, x = (ctlp - ctln)/1.0 V, through 1 kohm a pin
Vcp fx_cp 0 {0.9+xc/2}
Vcn fx_cn 0 {0.9-xc/2}
Rcp fx_cp ctlp 1k
Rcn fx_cn ctln 1k
* ---- OUT's input as the load: its lvt pair (120/0.15, nf = 12) on 0.98 mA
* tails with the 40 ohm degeneration, drains held by its cascodes (1.3 V here),
* and 60 fF a side of wiring to OUT: about 150 fF a side in all
XL1 fx_dm o2p fx_tp 0 sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XL2 fx_dp o2m fx_tm 0 sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
Vcas fx_dm 0 1.3
Vcas2 fx_dp 0 1.3
Itp fx_tp 0 0.98m
Itm fx_tm 0 0.98m
Rs fx_tp fx_tm 40
Cwp o2p 0 60f
Cwm o2m 0 60f
* gpt/gptg, dp/dpg and dm/dmg, the two sides of S2's tail-replica loop and of
* CTL's follower loops, joined as badge joins them
Xdut vdd 0 gp gm o2p o2m ctlp ctln v12 ibc itr o1p o1m gnp gnm gpt gpt dp dp dm dm badge_core
.control
set noaskquit
alterparam xc = -0.7
reset
ac dec 5 1e5 1e7
let gd = db(v(o2p)-v(o2m))
meas ac glo_s find gd at=1e6
set glo = "$&glo_s"
alterparam xc = 0.7
reset
ac dec 20 1e5 5e9
let gd = db(v(o2p)-v(o2m))
meas ac ghi_s find gd at=1e6
let gt = ghi_s - 3
meas ac bw_s when gd=gt fall=1
let bw_mhz = bw_s/1e6
let range = ghi_s - $glo
echo "core_gain_min_db = $glo"
echo "core_gain_max_db = $&ghi_s"
echo "core_range_db = $&range"
echo "core_bw_mhz = $&bw_mhz"
.endc
.end
