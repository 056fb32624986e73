BADGE comp bench: badge_comp offset and decision delay
* badge_comp alone, cmpen = 1 (clocked on every edge), clk 20 MHz with 0.2 ns edges through 50 ohm.
* Each input comes from a source through 500 ohm (about badge_out's output
* resistance) with the 0.4 pF pin load, CM 0.9 V.
* Run 1: a differential ramp from -10 mV to +10 mV over 40 clock cycles
*   (0.5 mV a decision, slow enough for the 15 MHz prefilter); offset_mv is
*   the differential input, signed, where cmp first reads 1. The value is
*   taken at the pins one filter time constant (10.6 ns) before the deciding
*   clock edge, which is what the filtered inputs held at that edge, less half
*   a step (0.25 mV): the trip point lies between this decision and the one
*   before, so the midpoint is unbiased (resolution +-0.25 mV).
* Run 2 (same sample): the input toggles between offset - 2 mV and
*   offset + 2 mV, 2 cycles each (1.5-2.5 mV of overdrive past the trip
*   point); t_dec_ns is the longest delay from a clk edge (50% at the pin) to
*   cmp crossing vdd/2, over two rising and two falling decisions.
*   t_dec_ramp_ns is the delay of run 1's first 1 (overdrive 0-0.5 mV, a
*   metastable bound, printed for information).
* The deck draws no seed: mismatch comes from signoff's samples.

.include ../netlist/badge_comp.spice

.param vcm=0.9 tclk=50n tdel=10n tau=10.6n
.param ramp_on=1 vofs=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock and cmpen through 50 ohm, 0.2 ns edges
Vclk clks 0 PULSE(0 {vdd} {tdel} 0.2n 0.2n {tclk/2-0.2n} {tclk})
Rclk clks clk 50
Vcmpen cmpens 0 {vdd}
Rcmpen cmpens cmpen 50

* differential drive: run 1 ramps, run 2 toggles about the found offset.
* d1 starts at -10 mV for 4 cycles, then ramps to +10 mV over 40 cycles,
* each step centred between clock edges.
Vd1 d1 0 PWL(0 -10m {tdel+3.5*tclk} -10m {tdel+43.5*tclk} 10m)
Vd2 d2 0 PULSE(-1 1 {tdel+0.1*tclk} 0.2n 0.2n {2*tclk-0.2n} {4*tclk})
Bsp sp 0 V = {vcm} + 0.5*({ramp_on}*v(d1) + (1-{ramp_on})*({vofs} + 2m*v(d2)))
Bsm sm 0 V = {vcm} - 0.5*({ramp_on}*v(d1) + (1-{ramp_on})*({vofs} + 2m*v(d2)))
Rsp sp inp 500
Rsm sm inm 500
Clp inp 0 0.4p
Clm inm 0 0.4p

Xdut vdd vss inp inm clk cmpen cmp badge_comp
* the logic's input and wiring
Ccmp cmp 0 20f

* start the SR latch defined (cmp = 0)
.ic v(xdut.q)=0

.control
save v(clk) v(cmp) v(sp) v(sm)
* run 1: ramp
tran 0.1n 2.4u
meas tran t1 when v(cmp)=0.9 rise=1 from=100n
let ncyc = floor((t1 - 10n)/50n)
let tedge = 10n + ncyc*50n
let tpin = tedge - 10.6n
let vdiff = v(sp) - v(sm)
meas tran vd_trip find vdiff at=$&tpin
let offset_mv = vd_trip*1000 - 0.25
let t_dec_ramp_ns = (t1 - tedge - 0.1n)*1e9
echo "offset_mv = $&offset_mv"
echo "t_dec_ramp_ns = $&t_dec_ramp_ns"
* run 2: toggle about the trip point, same sample
alterparam ramp_on=0
alterparam vofs=$&vd_trip
reset
save v(clk) v(cmp)
tran 0.1n 460n
* d2 goes high 5 ns after edge 0, so edge 1 (60 ns) decides 1, edge 3 (160 ns)
* decides 0, edge 5 (260 ns) 1, edge 7 (360 ns) 0: edges at 50% are 0.1 ns later
meas tran tr1 when v(cmp)=0.9 rise=1 from=60n
meas tran tf1 when v(cmp)=0.9 fall=1 from=160n
meas tran tr2 when v(cmp)=0.9 rise=1 from=260n
meas tran tf2 when v(cmp)=0.9 fall=1 from=360n
let d1 = tr1 - 60.1n
let d2 = tf1 - 160.1n
let d3 = tr2 - 260.1n
let d4 = tf2 - 360.1n
let dmax = d1
if d2 > dmax
  let dmax = d2
end
if d3 > dmax
  let dmax = d3
end
if d4 > dmax
  let dmax = d4
end
let t_dec_ns = 1e9*dmax
echo "t_dec_ns = $&t_dec_ns"
.endc
.end
