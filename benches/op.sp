* op: the whole VGA in signal mode for the op bench, inputs at vcm = 0.95 V,
* the low end of their common mode (review R5). This is the circuit only:
* benches/op.py wraps it in the two decks that it writes (the device listing
* and the operating points, with their .control) around the cells that
* signoff supplies, and sweeps xc and code; it sets vcm = 1.0 V, the thd
* bench's common mode, for m_s2 alone.
.include ../netlist/badge.spice
.include include/fixture.sp
.param xc=0
.param vcm=0.95
* ac 0.5 a side only for the 20 MHz ratio o2/out behind m_s2
Vip fx_ip 0 dc {vcm} ac 0.5
Vim fx_im 0 dc {vcm} ac 0.5 180
Rip fx_ip inp 100
Rim fx_im inm 100
.include include/ctl.sp
.include include/drive_static.sp
* trim code, bit k = floor(code/2^k) mod 2, driven through 50 ohm
.param code=32
Vt0 fx_t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 fx_t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 fx_t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 fx_t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 fx_t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt5 fx_t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rt0 fx_t0 t0 50
Rt1 fx_t1 t1 50
Rt2 fx_t2 t2 50
Rt3 fx_t3 t3 50
Rt4 fx_t4 t4 50
Rt5 fx_t5 t5 50
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal t0 t1 t2 t3 t4 t5 cmp bias_ok badge
.end
