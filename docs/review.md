# BADGE review table

One row for each finding of the design review of the plan (R1-R14, in the
design review's own table), with the run that shows it fixed, its figure at tt,
and its status. Figures are from `signoff run signoff/badge.toml` of the
commit that carries this table (every block as transistors, schematic with
estimated wire loads; no block is drawn yet), at tt unless said. "Not run yet"
means the run that would show it does not exist yet or was not made.

| id | finding (short) | what stands in the design | shown by | figure at tt | status |
|---|---|---|---|---|---|
| R1 | level-shift copies without masters on their node | each master stands on LS1 or LS2 itself, with its complement current on the same node (a separate replica node missed by 22 mV, failure 1) | op bench, diode_current_error row | worst diode current 9.3 % from I0(1-x+f) at x = -0.7, 0, +0.7 | met at tt; corners in the CI table |
| R2 | diode current at x = +0.7 a small difference of large copies | floor current f*I0 on every diode (S1's cut to 5 units, failure 4); tails and steering copies of one master each, L = 0.5 units | op bench, diode_floor row | 45.6 uA at x = +0.8 (S2), against 30 uA | met at tt without mismatch; the mismatch samples of the op bench are not run yet |
| R3 | THD at maximum gain from S2's starved diodes | OUT gain 8.7 (cascoded, degenerated, Miller off S2); S2's diode 8 um for gm/ID about 12 at x = +0.7 | thd bench, thd row | 0.75 % (vout 0.83 Vppd) | met at tt; 1.20 % ss_cold and 1.39 % ff_cold, open |
| R4 | stage poles about half of the budget | I0 = 150 uA, lvt diodes and pairs sized from the gm/ID tables, Miller kept off S2 | ac bench, bandwidth row | 241 MHz smallest over x | met at every corner on the schematic (188 MHz at ss_hot); the extracted core is not drawn yet |
| R5 | one fixed Voff cannot serve both ends of x | lvt for S1's diodes, S2's pair and S2's diodes; Voff1 0.41 V, Voff2 0.24 V (failure 5) | op bench, sat_margin row (input CM 0.95 V) | 111 mV smallest, at x = -0.7 | met at tt; corners in the CI table; trim at full scale not run |
| R6 | the control converter cannot take the port's range | 2:1 res_high_po dividers onto v12 = 1.2 V; Ib*Rdeg = 0.5 V | op bench (CTL's devices are in the margin row); ac bench reaches x = +-0.7 | included in the 111 mV | met at tt; Vd = +-1.0 V is printed by the op bench (x = +-1.0) but not judged |
| R7 | the converter compresses x | flipped voltage followers with a level-shifting follower, loop gain about 30 | ac bench, gain_range; stab bench for the loops | 36 dB range; x = 0.709 at x = 0.7 from the M2 currents (hand run of the core, tt) | met at tt; loop margin 57 degrees by closed-loop step |
| R8 | maximum gain about 30-36 dB, offset beyond the span | maximum gain planned at +31 dB; trim span >= 3.5 sigma; RC prefilter before the comparator | cal bench (offset_before_trim), trim bench | max gain 30.9 dB; span 355 mV; raw offset 31-500 mV over 10 samples | partly: one sample of ten needed code 3 (raw 500 mV); sigma of the raw offset is about 150 mV, more than the 60 mV planned |
| R9 | the trim DAC's common-mode current on the starved diodes | units are matched source/sink pairs steered to either side, scaled from I0 (itr = 30 uA from CTL) | trim bench, trim_span and trim_dnl rows | 355 mV span, DNL 0.07 LSB | met at tt; the ends are steeper than the middle (failure 9) |
| R10 | calibration cannot see a zero input | series lvt transmission gates open and shunt switches tie S1's gates to v10 during cal | cal bench with 5 mV of source difference and a 2 mV tone during calibration, both signs (second review's case 2) | offset after calibration 12.6 mV worst of 10 samples | met at tt |
| R11 | trim set at maximum gain leaves offset at other gains | reported rows | cal bench, offset_x0 and offset_xm07 rows | up to 137 mV at x = 0 and 155 mV at x = -0.7 in 10 samples | reported, as the review asks; larger than the review's 25-50 mV estimate |
| R12 | calibration on a dead or fast chain | the logic waits for synchronised bias_ok and 16 cycles; never raises cal_done without bias_ok; clock 20-25 MHz | logic bench (bias_ok missing, dropped, short), cal bench at 25 MHz | logic failures 0; done 1.58 us at 20 MHz | met |
| R13 | poly temperature coefficient left out | every bench's iref is a bandgap over the kit's res_high_po, so it follows 1/R with its tc; RL from the kit | ac bench at ss_hot | 188 MHz at ss_hot | met on the schematic |
| R14 | CI time | trim groups as one device with m = 2^k; 40 + 60 calibration runs in CI | CI wall time printed by .ci/run | see the README's table | see the README |
