* badge_trim block bench: differential current at codes 0, 31, 32, 63, span, DNL, common-mode current
* itr: an ideal 33.6 uA sink, the core's at tt (op bench, opset line: signoff
* sim signoff/badge.toml op --corner tt; 20 uA before review G8). tp and tm: 1 kohm each to 0.85 V (stand-in
* for S2's outputs), through 0 V sources that measure the current the DAC puts into each.
* The code is one swept voltage decoded into the six bits by ideal sources in the bench
* (t5 the MSB); the block buffers them with its own inverters.
* The sweep is repeated with tp/tm at 0.75 V and 0.95 V (S2's output CM range).
* idiff = I(tp) - I(tm), ideally 2 (2c - 63) Iu with Iu = 0.90 itr/64 = 0.4725 uA.
.include ../../netlist/badge_trim.spice

Vdd vdd 0 {vdd}
Iitr itr 0 33.6u
Vcm cm 0 0.85
Vmp tp tpl 0
Vmm tm tml 0
Rlp tpl cm 1k
Rlm tml cm 1k
Vcode code 0 0
Bt0 t0 0 V = {vdd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
Bt1 t1 0 V = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
Bt2 t2 0 V = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
Bt3 t3 0 V = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
Bt4 t4 0 V = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
Bt5 t5 0 V = {vdd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
XDUT vdd 0 itr t0 t1 t2 t3 t4 t5 tp tm badge_trim

.control
save i(Vmp) i(Vmm) i(Vdd) v(tp) v(tm) v(itr)
dc Vcode 0 63 1
let idiff = (i(Vmp) - i(Vmm)) * 1e6
let icm = (i(Vmp) + i(Vmm)) * 1e6
let idiff_c0_ua = idiff[0]
let idiff_c31_ua = idiff[31]
let idiff_c32_ua = idiff[32]
let idiff_c63_ua = idiff[63]
let mid = (idiff[31] + idiff[32]) / 2
let up = idiff[63] - mid
let dn = mid - idiff[0]
let span_ua = up
if dn < up
  let span_ua = dn
end
let lsb_ua = (idiff[63] - idiff[0]) / 63
let step = idiff[1,63] - idiff[0,62]
let dnl = step / lsb_ua - 1
let dnl_lsb = vecmax(abs(dnl))
let icm_max_ua = vecmax(abs(icm))
let idd_ua = -mean(i(Vdd)) * 1e6
let itr_v = v(itr)[0]
echo "idiff_c0_ua = $&idiff_c0_ua"
echo "idiff_c31_ua = $&idiff_c31_ua"
echo "idiff_c32_ua = $&idiff_c32_ua"
echo "idiff_c63_ua = $&idiff_c63_ua"
echo "span_ua = $&span_ua"
echo "lsb_ua = $&lsb_ua"
echo "dnl_lsb = $&dnl_lsb"
echo "icm_max_ua = $&icm_max_ua"
echo "idd_ua = $&idd_ua"
echo "itr_v = $&itr_v"
* the same sweep with tp/tm at the ends of S2's output CM range, 0.75 V and 0.95 V
alter Vcm dc = 0.75
dc Vcode 0 63 1
let idc = (i(Vmp) - i(Vmm)) * 1e6
let lsbc = (idc[63] - idc[0]) / 63
let idiff_c63_ua_cm075 = idc[63]
let dnl_lsb_cm075 = vecmax(abs((idc[1,63] - idc[0,62]) / lsbc - 1))
echo "idiff_c63_ua_cm075 = $&idiff_c63_ua_cm075"
echo "dnl_lsb_cm075 = $&dnl_lsb_cm075"
alter Vcm dc = 0.95
dc Vcode 0 63 1
let idc = (i(Vmp) - i(Vmm)) * 1e6
let lsbc = (idc[63] - idc[0]) / 63
let idiff_c63_ua_cm095 = idc[63]
let dnl_lsb_cm095 = vecmax(abs((idc[1,63] - idc[0,62]) / lsbc - 1))
echo "idiff_c63_ua_cm095 = $&idiff_c63_ua_cm095"
echo "dnl_lsb_cm095 = $&dnl_lsb_cm095"
.endc
.end
