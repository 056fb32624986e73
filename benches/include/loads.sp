* The IP's surroundings at its outputs: the output common-mode reference from
* the ADC driver through 1 kohm, and 0.4 pF on each output.
Vocm fx_ocm 0 0.9
Rocm fx_ocm vocm 1k
Clp outp 0 0.4p
Clm outm 0 0.4p
