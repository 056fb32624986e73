* thd: whole VGA at x = +0.7 (maximum gain), 20 MHz tone, output set to
* 0.8 Vppd differential; THD by ngspice's fourier over 4 periods after 300 ns.
* The input amplitude is set from the gain at 20 MHz found by an AC run first.
.include ../netlist/badge.spice
.include include/fixture.sp
.param ain=0.01
.param fin=20e6
Vip fx_ip 0 dc 1.0 ac 0.5 sin(1.0 {ain/2} {fin})
Vim fx_im 0 dc 1.0 ac 0.5 180 sin(1.0 {-ain/2} {fin})
Rip fx_ip inp 100
Rim fx_im inm 100
.param xc=0.7
.include include/ctl.sp
.include include/drive_static.sp
.include include/trim_mid.sp
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal t0 t1 t2 t3 t4 t5 cmp bias_ok badge
.control
set noaskquit
ac lin 1 20e6 20e6
let gmag = mag(v(outp) - v(outm))
let amp = 0.4/gmag
echo "gain20 = $&gmag"
alterparam ain = $&amp
reset
tran 0.05n 500n 300n 0.05n
let vd = v(outp) - v(outm)
let v2 = v(xdut.xip.o2p) - v(xdut.xip.o2m)
meas tran vout_ppd pp vd from=300n to=500n
meas tran vo2_ppd pp v2 from=300n to=500n
fourier 20e6 vd
.endc
.end
