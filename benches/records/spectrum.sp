* records, a long spectrum at maximum gain (x = +0.7) on the Verilog-A model:
* a 20 MHz tone, its amplitude ain (differential, peak) set by
* scripts/records.py for 0.8 Vppd at the output from the model's gain; after
* 1 us, 12.8 us of outp - outm (256 periods, coherent) at 0.1 ns steps are
* written for scripts/records.py's FFT.
.include badge_vga.mod
.param vdd=1.8
.param ain=0.0107
.param fin=20e6
Vdd vdd 0 {vdd}
Vip fx_ip 0 dc 1.0 sin(1.0 {ain/2} {fin})
Vim fx_im 0 dc 1.0 sin(1.0 {-ain/2} {fin})
Rip fx_ip inp 100
Rim fx_im inm 100
Vcp fx_cp 0 1.25
Vcn fx_cn 0 0.55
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
tran 0.1n 13.8u 1u 0.1n
linearize
let vd = v(outp) - v(outm)
wrdata spectrum.dat vd
echo "spectrum done"
.endc
.end
