* noise: the datasheet's input-referred noise of the whole VGA at x = -0.7, 0
* and +0.7, from .noise (not a sign-off bench: no row reads it; make
* datasheet-curves runs it at tt). An estimate: ngspice has no periodic noise
* analysis and its devices are silent in transient, so this is the small-signal
* noise of signal mode (cal = 0 and cmpen = 0, the comparator held in reset), about the
* operating point. Circuit and surroundings as the ac bench's, except that the
* source is one AC source split by two ideal halves (bench parts, outside the
* IP) and its 100 ohm a side are made noiseless (noisy=0): the figures are the
* IP's own noise (the 200 ohm would add 1.8 nV/rtHz). The fixture's resistors
* (iref's reference, vocm's and the control's 1 kohm) stay noisy; they reach
* the differential output only through common-mode and gain paths.
* .noise runs on ngspice's default matrix solver (Sparse): KLU does not do
* noise, so no 'option klu' here.
* Band: 100 kHz to 150 MHz (the specification's smallest bandwidth), density
* read at 10 MHz (point 80 of the sweep; the deck prints the frequency read). For each x (tag xm07, x0, x07) it prints
*   in_<tag>_nv     input-referred density at 10 MHz, nV/rtHz
*   out_<tag>_nv    output density at 10 MHz, nV/rtHz (outp - outm)
*   in_<tag>_uv     input-referred noise integrated over the band, uV rms
*   out_<tag>_uv    output noise integrated over the band, uV rms
* and writes noise_<tag>.dat (frequency, input and output densities in V/rtHz).
* First it checks that the kit's poly resistors make noise in .noise: one
* res_high_po (outside the IP, tied to nothing else) against 4kTR, printed as
* poly_noise_ratio (1 when they do).
.include ../../netlist/badge.spice
.include ../include/fixture.sp
.param xc=0
Vin fx_d 0 dc 0 ac 1
Eip fx_ip fx_cm fx_d 0 0.5
Eim fx_im fx_cm fx_d 0 -0.5
Vcm fx_cm 0 1.0
Rip fx_ip inp 100 noisy=0
Rim fx_im inm 100 noisy=0
.include ../include/ctl.sp
.include ../include/drive_static.sp
.include ../include/trim_mid.sp
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal cmpen t0 t1 t2 t3 t4 t5 cmp bias_ok badge
* the poly check: res_high_po from pk to ground, fed from Vpk through 1 Tohm
* with no noise, so v(pk) carries the resistor's own noise alone
Vpk fx_pk 0 dc 0 ac 1
Rpk fx_pk pk 1e12 noisy=0
XRpk pk 0 0 sky130_fd_pr__res_high_po w=1 l=10 mult=1
* the simulation's absolute temperature, for 4kTR
Btk fx_tk 0 v = temper + 273.15
Rtk fx_tk 0 1k noisy=0
.control
set noaskquit
set wr_singlescale
set wr_vecnames
* the poly check at 1 MHz: R from the AC divider, noise against 4kTR
op
let tk = v(fx_tk)
set tkv = "$&tk"
ac lin 1 1e6 1e6
let rpk = mag(v(pk))*1e12
set rpkv = "$&rpk"
noise v(pk) Vpk lin 1 1e6 1e6
setplot noise1
let ratio = onoise_spectrum^2 / (4*1.380649e-23*$tkv*$rpkv)
echo "poly_noise_ratio = $&ratio"
foreach xv -0.7 0 0.7
  if $xv < 0
    set tag = xm07
  else
    if $xv > 0
      set tag = x07
    else
      set tag = x0
    end
  end
  alterparam xc = $xv
  reset
  noise v(outp,outm) Vin dec 40 1e5 150e6
  * the integrated plot is current after .noise; the densities are in the one before
  let itot = inoise_total*1e6
  let otot = onoise_total*1e6
  echo in_{$tag}_uv = $&itot
  echo out_{$tag}_uv = $&otot
  setplot previous
  let in_density = inoise_spectrum
  let out_density = onoise_spectrum
  * meas does not read noise plots: 10 MHz is point 80 of dec 40 from 100 kHz
  let f10 = real(frequency[80])
  echo "density read at f10_hz = $&f10"
  let indn = in_density[80]*1e9
  let ondn = out_density[80]*1e9
  echo in_{$tag}_nv = $&indn
  echo out_{$tag}_nv = $&ondn
  wrdata noise_{$tag}.dat in_density out_density
end
.endc
.end
