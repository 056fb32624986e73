* records, gain against x in 0.01 steps on the Verilog-A model, with the
* card that benches/model.py fitted at one corner (badge_vga.mod beside this
* deck, copied by scripts/records.py from a named sign-off run), in the ac
* bench's fixture. Prints one 'fine' line a setting.
.include badge_vga.mod
.param xc=0
.param vdd=1.8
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
let xv = -0.7
while xv < 0.7005
  alterparam xc = $&xv
  reset
  ac lin 1 1e6 1e6
  let g = db(v(outp) - v(outm))
  echo "fine x=$&xv gain_db=$&g"
  let xv = xv + 0.01
end
.endc
.end
