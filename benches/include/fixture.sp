* Bench fixture shared by the whole-IP benches with a steady supply (outside
* the IP: ideal parts allowed here). Needs the parameter vdd (signoff sets it
* per corner). Benches that ramp the supply include iref.sp and loads.sp alone.
Vdd vdd 0 {vdd}
.include iref.sp
.include loads.sp
