* iref: the chip's bias generator, a bandgap voltage over a res_high_po
* resistor of the kit, mirrored into the pin (ideal parts, outside the IP), so
* iref follows 1/R of the kit's poly: 20 uA at tt, 0.83 times at ss_hot.
Vbg fx_bg 0 1.2
XRref fx_bg fx_rr 0 sky130_fd_pr__res_high_po w=1 l=183.5 mult=1
Vrsense fx_rr 0 0
Fref 0 iref Vrsense 1
