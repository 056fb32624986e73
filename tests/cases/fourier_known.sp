* Known answer for benches/fourier.py: a 1 V, 20 MHz sine with 0.01*v^3 added
* has a third harmonic of 0.01/4 = 2.5 mV, so THD = 0.248 % (2.5m/1.0075).
* Generator of tests/cases/fourier_known.log (ngspice -b fourier_known.sp).
V1 a 0 sin(0 1 20e6)
B1 b 0 v=v(a)+0.01*v(a)*v(a)*v(a)
R1 b 0 1k
.control
tran 0.05n 500n 300n 0.05n
let vd = v(b)
fourier 20e6 vd
.endc
.end
