* thd: whole VGA at x = +0.7 (maximum gain), 20 MHz tone, output set to
* 0.8 Vppd differential; THD by ngspice's fourier at the output and at S2's
* output (o2p - o2m, a port of badge_core), after 300 ns (review F1).
* The amplitude is set from the transient itself (review F6): a first guess
* from the 20 MHz AC gain (0.4 V peak), one transient, then one correction of the input
* amplitude by 0.8 V over the measured output, and the transient that is
* judged. Each transient settles 300 ns (review F1) and stops one period
* later, where fourier reads its last period: at tt the judged THD is the same
* to 5e-5 of itself as with 450 ns of settling (signoff sim thd --corner tt,
* before and after). The trim runs at mid-code 32 and at its end codes 0 and 63 (review
* F3), each with the input DC difference that cancels its output offset, as
* calibration leaves a part that needs that code (found from the operating
* point and the gain at 100 kHz). benches/fourier.py reads the fourier blocks
* after each 'thdcode' line and prints thd_pct and thd_s2_pct at mid-code,
* thd_end_pct and thd_s2_end_pct (the worst of codes 0 and 63), vout_ppd (the
* worst distance from 0.8 V over the codes), vo2_ppd (S2's output swing, from
* which the op bench's gm/ID of S2's diode gives m; review R3) and each code's
* figures. No internal probe: badge_core is simulated as its extraction.
.include ../netlist/badge.spice
.include include/fixture.sp
.param ain=0.01
.param vos=0
.param fin=20e6
Vip fx_ip 0 dc {1.0+vos/2} ac 0.5 sin({1.0+vos/2} {ain/2} {fin})
Vim fx_im 0 dc {1.0-vos/2} ac 0.5 180 sin({1.0-vos/2} {-ain/2} {fin})
Rip fx_ip inp 100
Rim fx_im inm 100
.param xc=0.7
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
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal cmpen t0 t1 t2 t3 t4 t5 cmp bias_ok badge
.control
set noaskquit
save outp outm xdut.xip.o2p xdut.xip.o2m
foreach c 32 0 63
  alterparam code = $c
  alterparam vos = 0
  alterparam ain = 0.01
  reset
  * input DC difference that cancels the output offset of this code
  op
  let off = v(outp) - v(outm)
  set offv = "$&off"
  ac lin 1 1e5 1e5
  let glf = real((v(outp) - v(outm)) / (v(fx_ip) - v(fx_im)))
  let vosn = -$offv / glf
  set vosv = "$&vosn"
  alterparam vos = $vosv
  reset
  * first amplitude from the 20 MHz gain
  ac lin 1 20e6 20e6
  let g20 = mag(v(outp) - v(outm))
  let amp = 0.4 / g20
  set ampv = "$&amp"
  alterparam ain = $ampv
  reset
  * (its peak-to-peak only: 0.2 ns steps, 250 a period, read over 300-350 ns)
  tran 0.2n 350n 300n 0.2n
  let vd = v(outp) - v(outm)
  let pp = vecmax(vd) - vecmin(vd)
  * one correction step from the transient's own output
  let amp2 = $ampv * 0.8 / pp
  set amp2v = "$&amp2"
  alterparam ain = $amp2v
  reset
  * judged: 0.05 ns steps (111 a period of the 9th harmonic); fourier reads
  * the last period, 300-350 ns, and the peak-to-peak is read over 295-350 ns
  tran 0.05n 350n 295n 0.05n
  let vd = v(outp) - v(outm)
  let v2 = v(xdut.xip.o2p) - v(xdut.xip.o2m)
  let pp = vecmax(vd) - vecmin(vd)
  let pp2 = vecmax(v2) - vecmin(v2)
  let vdc = mean(vd)
  echo "thdcode c=$c vout_ppd=$&pp vo2_ppd=$&pp2 vout_dc=$&vdc vos=$vosv ain=$amp2v first_ppd_ain=$ampv"
  fourier 20e6 vd v2
end
.endc
.end
