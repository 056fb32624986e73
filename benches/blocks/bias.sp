BADGE bias bench: badge_bias levels, currents and start-up
* badge_bias alone. iref models the chip's reference: an ideal 1.2 V
* bandgap voltage over 6 x 10 kohm of res_high_po (the same unit as the
* block's level string, about 60 kohm), its current mirrored into the iref
* pin by an ideal current-controlled source, so iref follows 1/R of the poly
* at each corner. ibc and ibo each feed an NMOS diode (nfet_01v8 4/1) as in
* the core and OUT; v12 sources a constant 7.5 uA (CTL's dividers); v10
* drives gates only (80 fF here).
* Levels at 2 us of the transient (supply and en up, settled): ibc_ua,
*   ibo_ua, v12_v, v10_v; then bias_ok_noiref_v, bias_ok at 1 us of a second
*   transient with the bandgap at 0 V (iref missing: must be low).
* Transient: vdd ramps 0 -> {vdd} in 100 ns, en rises at 200 ns (0.2 ns edge
*   through 50 ohm). bias_ok_ns: en (50%) to bias_ok at vdd/2. settle_ns: en
*   to the last time that any of ibc, ibo, v12, v10 is outside 1% of its
*   value at 2 us. idd_ua: mean supply current over 1.9-2 us (it includes
*   the 40 uA delivered to ibc and ibo; iref itself is not from vdd).
*   ioff_ua (ibc + ibo) and idd_off_ua: means over 150-190 ns, supply up and
*   en = 0 (bias block off).

.include ../../netlist/badge_bias.spice

.param vbg=1.2 tr_on=1

* supply: a ramp in the transient, flat for the operating point
Vdd vdd 0 PWL(0 0 100n {vdd})
Vss vss 0 0
Ven ens 0 PWL(0 0 200n 0 200.2n {vdd})
Ren ens en 50

* the chip's reference current: 1.2 V over the kit's poly, mirrored into iref
Vbg bg 0 {vbg}
XRb1 bg b1 0 sky130_fd_pr__res_high_po w=1 l=29.6
XRb2 b1 b2 0 sky130_fd_pr__res_high_po w=1 l=29.6
XRb3 b2 b3 0 sky130_fd_pr__res_high_po w=1 l=29.6
XRb4 b3 b4 0 sky130_fd_pr__res_high_po w=1 l=29.6
XRb5 b4 b5 0 sky130_fd_pr__res_high_po w=1 l=29.6
XRb6 b5 bs 0 sky130_fd_pr__res_high_po w=1 l=29.6
Vbs bs 0 0
Fref 0 iref Vbs 1

Xdut vdd vss iref en bias_ok ibc ibo v12 v10 badge_bias

* loads: NMOS diodes on ibc and ibo (current read by 0 V sources), 7.5 uA
* out of v12, 80 fF of gates on v10, the logic's input on bias_ok
Vmc ibc ibcd 0
XMlc ibcd ibcd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmo ibo ibod 0
XMlo ibod ibod 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 7.5 uA sink with compliance: constant above 0.3 V (tanh(12) = 1 at 1.2 V),
* fading to 0 at 0 V so that it can't drive v12 below vss while the buffer
* is off (the real dividers pull towards the control CM then)
B12 v12 0 I = 7.5u*tanh(v(v12)/0.1)
Cv10 v10 0 80f
Cok bias_ok 0 20f

.control
save v(vdd) v(en) v(bias_ok) v(v12) v(v10) i(vmc) i(vmo) i(vdd)
* --- transient: supply ramp, then en; steps of at most 0.3 ns (0.1 ns
* before: v12_v the same to the digit, ibc_ua and ibo_ua to 1e-5, settle_ns
* to 0.1 ns at tt, two samples, signoff sim bias --samples 2)
tran 0.1n 2u 0 0.3n
meas tran t_en when v(en)=0.9 rise=1
let vh = v(vdd)[length(v(vdd))-1] / 2
meas tran t_ok when v(bias_ok)=$&vh rise=1 from=150n
let bias_ok_ns = (t_ok - t_en)*1e9
* settling: last time outside +-1% of the value at 2 us
let n = length(time) - 1
let xc = i(vmc)
let xo = i(vmo)
let x12 = v(v12)
let x10 = v(v10)
let bc = abs(xc - xc[n]) gt 0.01*abs(xc[n])
let bo = abs(xo - xo[n]) gt 0.01*abs(xo[n])
let b12 = abs(x12 - x12[n]) gt 0.01*abs(x12[n])
let b10 = abs(x10 - x10[n]) gt 0.01*abs(x10[n])
let bad = bc + bo + b12 + b10
let tbad = time * (bad gt 0)
let settle_ns = (vecmax(tbad) - t_en)*1e9
meas tran idd avg i(vdd) from=1.9u to=2u
let idd_ua = -idd*1e6
echo "bias_ok_ns = $&bias_ok_ns"
echo "settle_ns = $&settle_ns"
echo "idd_ua = $&idd_ua"
* en = 0 with the supply up (150-190 ns): output currents and supply current
meas tran ioff_c avg i(vmc) from=150n to=190n
meas tran ioff_o avg i(vmo) from=150n to=190n
meas tran idd_off avg i(vdd) from=150n to=190n
let ioff_ua = (abs(ioff_c) + abs(ioff_o))*1e6
let idd_off_ua = -idd_off*1e6
echo "ioff_ua = $&ioff_ua"
echo "idd_off_ua = $&idd_off_ua"
* --- operating point with the supply and en up: take the values at 2 us
let ibc_ua = xc[n]*1e6
let ibo_ua = xo[n]*1e6
let v12_v = x12[n]
let v10_v = x10[n]
echo "ibc_ua = $&ibc_ua"
echo "ibo_ua = $&ibo_ua"
echo "v12_v = $&v12_v"
echo "v10_v = $&v10_v"
* --- iref missing: bandgap at 0 V, same ramp and en
alterparam vbg=0
reset
save v(vdd) v(bias_ok)
tran 0.1n 1u 0 0.3n
let m = length(time) - 1
let bias_ok_noiref_v = v(bias_ok)[m]
echo "bias_ok_noiref_v = $&bias_ok_noiref_v"
.endc
.end
