* Trim held at mid-code 32 (t5 = 1, the rest 0) through 50 ohm; t5 is tied to
* the supply node, so this serves benches that ramp the supply too.
Rt5 vdd t5 50
Rt4 0 t4 50
Rt3 0 t3 50
Rt2 0 t2 50
Rt1 0 t1 50
Rt0 0 t0 50
