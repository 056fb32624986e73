* thd_amp: the datasheet's THD against output amplitude at maximum gain
* (x = +0.7), 20 MHz, trim at mid-code 32 (not a sign-off bench: no row reads
* it; make datasheet-curves runs it at tt). Circuit and surroundings as the
* thd bench's: the input DC difference that cancels the output offset is
* found from the operating point and the gain at 100 kHz, then for each
* target output amplitude (0.2 to 1.4 Vppd) the input amplitude is set from
* the 20 MHz AC gain (peak differential input = target / 2 / gain), one
* transient runs (300 ns settling, 200 ns judged) and ngspice's fourier
* reports the output's harmonics. Each report follows a line
*   thdamp target_ppd=<V> vout_ppd=<V> ain=<V>
* (the measured output amplitude is what the plot uses). Prints gain20_db and
* vout_<k>_ppd for each target k = 1..7.
.include ../../netlist/badge.spice
.include ../include/fixture.sp
.param ain=0.01
.param vos=0
.param fin=20e6
Vip fx_ip 0 dc {1.0+vos/2} ac 0.5 sin({1.0+vos/2} {ain/2} {fin})
Vim fx_im 0 dc {1.0-vos/2} ac 0.5 180 sin({1.0-vos/2} {-ain/2} {fin})
Rip fx_ip inp 100
Rim fx_im inm 100
.param xc=0.7
.include ../include/ctl.sp
.include ../include/drive_static.sp
.include ../include/trim_mid.sp
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal cmpen t0 t1 t2 t3 t4 t5 cmp bias_ok badge
.control
set noaskquit
save outp outm fx_ip fx_im
* input DC difference that cancels the output offset at mid-code
op
let off = v(outp) - v(outm)
set offv = "$&off"
ac lin 1 1e5 1e5
let glf = real((v(outp) - v(outm)) / (v(fx_ip) - v(fx_im)))
let vosn = -$offv / glf
set vosv = "$&vosn"
alterparam vos = $vosv
reset
ac lin 1 20e6 20e6
let g20 = mag(v(outp) - v(outm))
let g20db = db(g20)
echo "gain20_db = $&g20db"
set g20v = "$&g20"
set k = 0
foreach target 0.2 0.4 0.6 0.8 1.0 1.2 1.4
  let k = $k + 1
  set k = "$&k"
  let amp = $target / (2 * $g20v)
  set ampv = "$&amp"
  alterparam ain = $ampv
  reset
  tran 0.05n 500n 300n 0.05n
  let vd = v(outp) - v(outm)
  let pp = vecmax(vd) - vecmin(vd)
  echo "thdamp target_ppd=$target vout_ppd=$&pp ain=$ampv"
  echo vout_{$k}_ppd = $&pp
  fourier 20e6 vd
end
.endc
.end
