* Static digital drive of the IP's inputs in signal mode, through 50 ohm:
* en = 1, cal = 0, cmpen = 0, clk = 0. Trim sources are the deck's own (or trim_mid.sp).
Ven fx_en 0 {vdd}
Ren fx_en en 50
.include idle.sp
