BADGE insw bench: on-resistance and off isolation of badge_insw
* badge_insw alone. inp/inm from 100 ohm sources; v10 from 1.0 V through
* 10 kohm (about badge_bias's v10 source resistance); gp/gm loaded by 80 fF
* (S1's gates). Operating points only.
* r_series_ohm: cal = 0; each input held at 0.95 V and at 1.05 V, its gate
*   side forced 1 mV lower through a 1 mohm link; R = 1 mV / current. The
*   largest of the four (two sides, two levels).
* r_shunt_ohm: cal = vdd; gp and gm forced 1 mV above v10 (the current of the
*   off series gate, under 1 nA, is counted in); the larger of the two.
* iso_uv: cal = vdd, gp/gm free; inputs at CM 0.95 V and 1.05 V with 5 mV of
*   differential; the larger |v(gp) - v(gm)| in uV.

.include ../../netlist/badge_insw.spice

.param calv=0 vcm=1.0 vdif=0 vfp=1.0 vfm=1.0 rf=1e12

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcal cal 0 {calv*vdd}
Vv10 v10s 0 1.0
Rv10 v10s v10 10k
Vsp sp 0 {vcm + vdif/2}
Vsm sm 0 {vcm - vdif/2}
Rsp sp inp 100
Rsm sm inm 100
Xdut vdd vss inp inm gp gm v10 cal badge_insw
Cgp gp 0 80f
Cgm gm 0 80f
* forcing links: 1 mohm when forcing, 1 Tohm when free
Vfp fps 0 {vfp}
Rfp fps gp {rf}
Vfm fms 0 {vfm}
Rfm fm2 gm {rf}
Vfmi fms fm2 0

.control
* Results are kept in shell variables: each reset/op starts a new plot.
* --- series: cal = 0; R = (v(in) - v(g)) / I, read at the pins
set k = 0
foreach v 0.95 1.05
  alterparam calv=0
  alterparam vcm=$v
  alterparam vdif=0
  let vf = $v - 0.001
  alterparam vfp=$&vf
  alterparam vfm=$&vf
  alterparam rf=1m
  reset
  op
  let rp = abs((v(inp) - v(gp)) / i(vfp))
  let rm = abs((v(inm) - v(gm)) / i(vfmi))
  echo "series at $v V: inp side $&rp ohm, inm side $&rm ohm"
  set rs_p_$k = "$&rp"
  set rs_m_$k = "$&rm"
  set k = 1
end
* --- shunt: cal = vdd, gp/gm forced 1 mV above v10
alterparam calv=1
alterparam vcm=1.0
alterparam vdif=0
alterparam vfp=1.001
alterparam vfm=1.001
alterparam rf=1m
reset
op
let hp = abs((v(gp) - v(v10)) / i(vfp))
let hm = abs((v(gm) - v(v10)) / i(vfmi))
echo "shunt: gp side $&hp ohm, gm side $&hm ohm"
set rh_p = "$&hp"
set rh_m = "$&hm"
* --- isolation: cal = vdd, gp/gm free, 5 mV differential at each CM end
set k = 0
foreach v 0.95 1.05
  alterparam vcm=$v
  alterparam vdif=0.005
  alterparam rf=1e12
  reset
  op
  let iso = abs(v(gp) - v(gm))*1e6
  echo "isolation at CM $v V: $&iso uV"
  set iso_$k = "$&iso"
  set k = 1
end
let rs = vector(4)
let rs[0] = $rs_p_0
let rs[1] = $rs_m_0
let rs[2] = $rs_p_1
let rs[3] = $rs_m_1
let r_series_ohm = vecmax(rs)
let rh = vector(2)
let rh[0] = $rh_p
let rh[1] = $rh_m
let r_shunt_ohm = vecmax(rh)
let is = vector(2)
let is[0] = $iso_0
let is[1] = $iso_1
let iso_uv = vecmax(is)
echo "r_series_ohm = $&r_series_ohm"
echo "r_shunt_ohm = $&r_shunt_ohm"
echo "iso_uv = $&iso_uv"
.endc
.end
