* model bench, the model: BADGE as model/badge_vga.va with the card that
* benches/model.py fitted at this corner (badge_vga.mod, in the run's folder),
* in the ac bench's fixture: gain at 1 MHz and -3 dB frequency against x,
* -0.7 to +0.7 in 0.05 steps, signal mode, trim at mid-code.
* Prints 'acpt' lines as the ac bench does, read by benches/law.py's fit.
.include badge_vga.mod
.param xc=0
Vdd vdd 0 {vdd}
Vip fx_ip 0 dc 1.0 ac 0.5
Vim fx_im 0 dc 1.0 ac 0.5 180
Rip fx_ip inp 100
Rim fx_im inm 100
Vcp fx_cp 0 {0.9+xc/2}
Vcn fx_cn 0 {0.9-xc/2}
Rcp fx_cp ctlp 1k
Rcn fx_cn ctln 1k
Vvocm fx_vocm 0 0.9
Rvocm fx_vocm vocm 1k
CLp outp 0 0.4p
CLm outm 0 0.4p
Vcal cal 0 0
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Nvga inp inm outp outm vocm ctlp ctln cal t5 t4 t3 t2 t1 t0 cmp vdd 0 badge_vga_card
Ccmp cmp 0 10f
.control
set noaskquit
foreach xv -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7
  alterparam xc = $xv
  reset
  ac dec 40 1e6 3e9
  let vd = v(outp) - v(outm)
  let g = db(vd)
  let ph = cph(vd)
  let gd = -deriv(ph)/(2*pi)*1e9
  meas ac g0 find g at=1e6
  let gt = g0 - 3
  meas ac bw when g=gt fall=1
  meas ac gd50 find gd at=50e6
  echo "acpt x=$xv gain_db=$&g0 bw_hz=$&bw gd50_ns=$&gd50"
end
.endc
.end
