* model bench, OUT block: badge_out loaded by 0.4 pF a side and by badge_comp
* (idle, cmpen = 0: its RC prefilter on the outputs), as in the IP.
* Input CM {vin_cm} (S2's output CM, from the core block), driven through
* 1 kohm and 60 fF a side (S2's output, about 1/gm of its diode); the gain and
* pole are read at OUT's own pins, out over in. ibo follows 1/R of the kit's
* poly as the bias block's does (1.2 V over 60 kohm, copied). vocm 0.9 V
* through 1 kohm.
* Prints 'mout' (gain at 1 MHz, -3 dB frequency, output CM less vocm, supply
* current), 'mcmp' (the comparator's prefilter, fp - fm over outp - outm) and
* 'mdc' lines (differential input and output of a DC sweep, the output to
* about +-1.1 V, from which OUT's compression at its working swing is fitted)
* for benches/model.py.
.include ../../netlist/badge_out.spice
.include ../../netlist/badge_comp.spice
.param vin_cm=0.85
.param vdif=0
Vdd vdd 0 {vdd}
Vsp fx_sp 0 dc {vin_cm+vdif/2} ac 0.5
Vsm fx_sm 0 dc {vin_cm-vdif/2} ac 0.5 180
Rsp fx_sp inp 1k
Rsm fx_sm inm 1k
Cinp inp 0 60f
Cinm inm 0 60f
Vvocm fx_vocm 0 0.9
Rvocm fx_vocm vocm 1k
Vbg fx_bg 0 1.2
Vbgs fx_bg fx_bgs 0
XRbg fx_bgs 0 0 sky130_fd_pr__res_high_po w=1 l=183.5
Fibo vdd ibo Vbgs 1
* OUT's common-mode loop closed on one net, as badge joins it
Vloop cmo pg 0
CLp outp 0 0.4p
CLm outm 0 0.4p
Vclk fx_clk 0 0
Rclk fx_clk clk 50
Vcmpen fx_cmpen 0 0
Rcmpen fx_cmpen cmpen 50
Xout vdd 0 inp inm outp outm vocm ibo cmo pg badge_out
Xcomp vdd 0 outp outm clk cmpen cmp badge_comp
Ccmp cmp 0 10f
.control
set noaskquit
op
let cmo = (v(outp) + v(outm))/2 - v(vocm)
let idd = -i(vdd)
set cmos = "$&cmo"
set idds = "$&idd"
ac dec 20 1e6 20e9
let h = db((v(outp) - v(outm))/(v(inp) - v(inm)))
let hc = db((v(xcomp.fp) - v(xcomp.fm))/(v(outp) - v(outm)))
meas ac g find h at=1e6
let gt = g - 3
meas ac p when h=gt fall=1
meas ac gc find hc at=1e6
let gct = gc - 3
meas ac pc when hc=gct fall=1
echo "mout gain_db=$&g pole_hz=$&p cm_v=$cmos idd_a=$idds"
echo "mcmp pole_hz=$&pc"
foreach dv -0.11 -0.1 -0.09 -0.08 -0.07 -0.06 -0.05 -0.04 -0.03 -0.02 -0.01 0 0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.08 0.09 0.1 0.11
  alterparam vdif = $dv
  reset
  op
  let vi = v(inp) - v(inm)
  let vo = v(outp) - v(outm)
  echo "mdc vin=$&vi vout=$&vo"
end
.endc
.end
