* startup: whole IP from a supply ramp (0 to vdd in 100 ns) and en rising at
* 200 ns (0.2 ns edge, 50 ohm) in signal mode (cal = 0), x = 0, trim = 32.
* Writes the bias and common-mode nodes for benches/settle.py, which prints
* settle_ns: from en until every one stays within max(5 mV, 1 %) of its final
* value (the mean of the last 100 ns).
.include ../netlist/badge.spice
Vdd vdd 0 pwl(0 0 100n {vdd})
.include include/iref.sp
.include include/loads.sp
Vip fx_ip 0 1.0
Vim fx_im 0 1.0
Rip fx_ip inp 100
Rim fx_im inm 100
.param xc=0
.include include/ctl.sp
Ven fx_en 0 pwl(0 0 200n 0 200.2n {vdd})
Ren fx_en en 50
.include include/idle.sp
.include include/trim_mid.sp
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal t0 t1 t2 t3 t4 t5 cmp bias_ok badge
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(outp) v(outm) v(xdut.xip.o2p) v(xdut.xip.o2m) v(xdut.xip.ibc) v(xdut.xip.ibo) v(xdut.xip.v12) v(xdut.xip.v10) v(xdut.cmo) v(xdut.xip.o1p) v(xdut.xip.o1m) v(xdut.xip.gnp) v(xdut.xip.gnm)
tran 0.2n 1600n 0 1n
let cm_out = (v(outp)+v(outm))/2
let cm_o2 = (v(xdut.xip.o2p)+v(xdut.xip.o2m))/2
let cm_o1 = (v(xdut.xip.o1p)+v(xdut.xip.o1m))/2
let ibc = v(xdut.xip.ibc)
let ibo = v(xdut.xip.ibo)
let v12 = v(xdut.xip.v12)
let v10 = v(xdut.xip.v10)
let cmo = v(xdut.cmo)
let gnp = v(xdut.xip.gnp)
let gnm = v(xdut.xip.gnm)
wrdata startup.txt cm_out cm_o2 cm_o1 ibc ibo v12 v10 cmo gnp gnm
echo "t_en_ns = 200"
.endc
.end
