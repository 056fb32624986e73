* Bench fixture shared by the whole-IP benches (outside the IP: ideal parts
* allowed here). Needs the parameter vdd (signoff sets it per corner).
* Supply.
Vdd vdd 0 {vdd}
* iref: the chip's bias generator, a bandgap voltage over a res_high_po
* resistor, mirrored into the pin, so iref follows 1/R of the kit's poly
* (20 uA at tt; 0.83 times at ss_hot).
Vbg fx_bg 0 1.2
XRref fx_bg fx_rr 0 sky130_fd_pr__res_high_po w=1 l=183.5 mult=1
Vrsense fx_rr 0 0
Fref 0 iref Vrsense 1
* Output common-mode reference from the ADC driver, through 1 kohm.
Vocm fx_ocm 0 0.9
Rocm fx_ocm vocm 1k
* Loads: 0.4 pF on each output.
Clp outp 0 0.4p
Clm outm 0 0.4p
