* Gain control from the AGC: CM 0.9 V, x = (ctlp - ctln)/1.0 V, from the
* parameter xc, through 1 kohm a pin (the AGC's output impedance; review F7).
Vcp fx_cp 0 {0.9+xc/2}
Vcn fx_cn 0 {0.9-xc/2}
Rcp fx_cp ctlp 1k
Rcn fx_cn ctln 1k
