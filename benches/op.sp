* op: the whole VGA in signal mode for the op bench, inputs at vcm = 0.95 V,
* the low end of their common mode (review R5). This is the circuit only:
* benches/op.py wraps it in the two decks that it writes (the device listing
* and the operating points, with their .control) around the cells that
* signoff supplies. It adds the drive of ctlp, ctln and t0..t5 as sources
* that follow the swept source Vsw (one step a setting of x and code, one DC
* sweep for them all), and sets the inputs to 1.0 V, the thd bench's common
* mode, for m_s2 alone.
.include ../netlist/badge.spice
.include include/fixture.sp
.param vcm=0.95
* ac 0.5 a side only for the 20 MHz ratio o2/out behind m_s2
Vip fx_ip 0 dc {vcm} ac 0.5
Vim fx_im 0 dc {vcm} ac 0.5 180
Rip fx_ip inp 100
Rim fx_im inm 100
* gain control as the AGC drives it (include/ctl.sp): CM 0.9 V,
* x = (ctlp - ctln)/1.0 V, 1 kohm a pin; fx_cp and fx_cn come from op.py
Rcp fx_cp ctlp 1k
Rcn fx_cn ctln 1k
.include include/drive_static.sp
* trim code through 50 ohm a bit; fx_t0..fx_t5 come from op.py
Rt0 fx_t0 t0 50
Rt1 fx_t1 t1 50
Rt2 fx_t2 t2 50
Rt3 fx_t3 t3 50
Rt4 fx_t4 t4 50
Rt5 fx_t5 t5 50
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal cmpen t0 t1 t2 t3 t4 t5 cmp bias_ok badge
.end
