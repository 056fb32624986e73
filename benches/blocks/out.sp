* badge_out block bench: gain, bandwidth, output CM, THD at 0.8 Vppd 20 MHz, supply current
* Stand-in for S2: each input driven through 1 kohm with 60 fF, input CM 0.85 V.
* Loads: 0.4 pF per output; vocm 0.9 V through 1 kohm; the CM loop closed by a
* 0 V source from cmo to pg (badge joins them). ibo: an ideal source of 20 uA at tt
* that follows 1/R of the kit's res_high_po, as the IP's bias current does (a
* bandgap voltage over poly): 1.2 V over 60 kohm of poly, copied by an ideal CCCS.
.include ../../netlist/badge_out.spice

.param vcm=0.85 fsig=20e6
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
* differential drive: ac +-0.5, sine amplitude set in .control for 0.8 Vppd at the output
Vsp sp cm dc 0 ac 0.5 sin(0 0.02 {fsig})
Vsm sm cm dc 0 ac 0.5 180 sin(0 -0.02 {fsig})
Rsp sp inp 1k
Rsm sm inm 1k
Cinp inp 0 60f
Cinm inm 0 60f
Vvocm vref 0 0.9
Rvocm vref vocm 1k
Vbg bg 0 1.2
Vbgs bg bgs 0
XRbg bgs 0 0 sky130_fd_pr__res_high_po w=1 l=183.5
Fibo vdd ibo Vbgs 1
Vloop cmo pg 0
CLp outp 0 0.4p
CLm outm 0 0.4p
XDUT vdd 0 inp inm outp outm vocm ibo cmo pg badge_out

.control
save v(outp) v(outm) v(inp) v(inm) i(Vdd) i(Vbgs)
op
let out_cm_v = (v(outp) + v(outm)) / 2
echo "out_cm_v = $&out_cm_v"
let ibo_ua = i(Vbgs) * 1e6
echo "ibo_ua = $&ibo_ua"
ac dec 40 1e5 5e9
let vd = v(outp) - v(outm)
let gdb = vdb(vd)
meas ac gain_db find gdb at=1e6
let g3 = gain_db - 3
meas ac f3db when gdb=g3 fall=1
let bw_mhz = f3db / 1e6
let gain_v = 10^(gain_db/20)
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"
* input amplitude for 0.4 V peak differential (0.8 Vppd) from the gain at fsig
meas ac g20 find gdb at=20e6
let vamp = 0.2 / 10^(g20/20)
alter @Vsp[sin] = [ 0 $&vamp 20e6 ]
let vneg = -vamp
alter @Vsm[sin] = [ 0 $&vneg 20e6 ]
tran 20p 400n 0 20p
let vdo = v(outp) - v(outm)
meas tran vpp pp vdo from=300n to=400n
meas tran iavg avg i(Vdd) from=300n to=400n
let idd_ma = -iavg * 1000
set fourgridsize = 2048
set polydegree = 3
fourier 20e6 vdo
let thd_pct = thd11
let vout_ppd = vpp
echo "vout_ppd = $&vout_ppd"
echo "thd_pct = $&thd_pct"
echo "idd_ma = $&idd_ma"
.endc
.end
