* trim: whole VGA at x = +0.7 (maximum gain), inputs at their common mode,
* output offset v(outp) - v(outm) at every trim code 0..63: one dc sweep of a
* code source vcode from 0 to 63, whose value the six bit sources decode
* (each point starts from the last one's solution, in place of 64 operating
* points each from a reloaded circuit).
* benches/trimcodes.py prints span_mv (the smaller of the two directions from
* mid-code 32), dnl_lsb and the offsets at codes 0, 32 and 63.
.include ../netlist/badge.spice
.include include/fixture.sp
Vip fx_ip 0 1.0
Vim fx_im 0 1.0
Rip fx_ip inp 100
Rim fx_im inm 100
.param xc=0.7
.include include/ctl.sp
.include include/drive_static.sp
* trim code from the swept source vcode (rounded to the nearest integer),
* bit k = floor(code/2^k) mod 2, driven through 50 ohm
Vcode vcode 0 32
Bt0 fx_t0 0 V={vdd}*(floor(floor(v(vcode)+0.5)/1)-2*floor(floor(v(vcode)+0.5)/2))
Bt1 fx_t1 0 V={vdd}*(floor(floor(v(vcode)+0.5)/2)-2*floor(floor(v(vcode)+0.5)/4))
Bt2 fx_t2 0 V={vdd}*(floor(floor(v(vcode)+0.5)/4)-2*floor(floor(v(vcode)+0.5)/8))
Bt3 fx_t3 0 V={vdd}*(floor(floor(v(vcode)+0.5)/8)-2*floor(floor(v(vcode)+0.5)/16))
Bt4 fx_t4 0 V={vdd}*(floor(floor(v(vcode)+0.5)/16)-2*floor(floor(v(vcode)+0.5)/32))
Bt5 fx_t5 0 V={vdd}*(floor(floor(v(vcode)+0.5)/32)-2*floor(floor(v(vcode)+0.5)/64))
Rt0 fx_t0 t0 50
Rt1 fx_t1 t1 50
Rt2 fx_t2 t2 50
Rt3 fx_t3 t3 50
Rt4 fx_t4 t4 50
Rt5 fx_t5 t5 50
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal cmpen t0 t1 t2 t3 t4 t5 cmp bias_ok badge
.control
set noaskquit
save outp outm
dc Vcode 0 63 1
let off = (v(outp) - v(outm))*1000
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let offc = off[$c]
  echo "trimpt code=$c off_mv=$&offc"
end
.endc
.end
