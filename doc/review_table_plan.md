# BADGE review table

One row for each finding of the design review of the plan (R1-R14, in the
design review's own table), with the run that shows it fixed, its figure at tt,
and its status. Figures are from the `signoff run signoff/badge.toml` of the
CI run that the README's table names (every block as transistors, schematics
with estimated wire loads; no block is drawn yet), at tt unless said, except
where a row names a hand run. "Not run yet" means the run that would show it
does not exist yet or was not made.

| id | finding (short) | what stands in the design | shown by | figure at tt | status |
|---|---|---|---|---|---|
| R1 | level-shift copies without masters on their node | each master stands on LS1 or LS2 itself, with its complement current on the same node (a separate replica node missed by 22 mV, failure 1) | op bench, diode_current_error row | worst diode current 9.3 % from I0(1-x+f) at x = -0.7, 0, +0.7 | met at tt, ss_hot and ff_cold; 28 % at ss_cold (pending) |
| R2 | diode current at x = +0.7 a small difference of large copies | floor current f*I0 on every diode (S1's cut to 5 units, failure 4); tails and steering copies of one master each, L = 0.5 units | op bench, diode_floor row | 45.6 uA at x = +0.8 (S2), against 30 uA | met at every corner without mismatch (31.3 uA at ss_cold); the op bench's mismatch samples are not run yet |
| R3 | THD at maximum gain from S2's starved diodes | OUT gain 8.7 (cascoded, degenerated, Miller off S2); S2's diode 8 um (gm/ID about 17 at x = +0.7, m about 0.4) | thd bench, thd row | 0.75 % (vout 0.83 Vppd) | met at tt and ss_hot; 1.20 % at ss_cold and 1.39 % at ff_cold (pending) |
| R4 | stage poles about half of the budget | I0 = 150 uA, lvt diodes and pairs sized from the gm/ID tables, Miller kept off S2 | ac bench, bandwidth row | 241 MHz smallest over x | met at every corner on the schematic (185 MHz at ss_hot); node poles are not printed yet; the extracted core is not drawn yet |
| R5 | one fixed Voff cannot serve both ends of x | lvt for S1's diodes, S2's pair and S2's diodes; Voff1 0.41 V, Voff2 0.24 V (failure 5) | op bench, sat_margin row (input CM 0.95 V) | 111 mV smallest, at x = -0.7 | met at tt and ff_cold; -30 mV at ss_hot and 33 mV at ss_cold (pending); trim at full scale not run |
| R6 | the control converter cannot take the port's range | 2:1 res_high_po dividers onto v12 = 1.2 V; Ib*Rdeg = 0.5 V | op bench (CTL's devices are in the margin row); ac bench reaches x = +-0.7 | included in the 111 mV | met at tt; Vd = +-1.0 V is printed by the op bench (x = +-1.0) but not judged |
| R7 | the converter compresses x | flipped voltage followers with a level-shifting follower | ac bench, gain_range; stab bench for the loops | 35.9 dB range; x = 0.709 at x = 0.7 from the M2 currents (a hand run of the core at tt, not a bench) | met; the loops' margin 57 degrees at tt by closed-loop step, 55 degrees worst (ff_cold) |
| R8 | maximum gain about 30-36 dB, offset beyond the span | maximum gain +30.9 dB; trim span >= 3.5 sigma; RC prefilter before the comparator; mirrors' mismatch drawn for all their units (failure 26) | cal bench (offset_before_trim), trim bench | max gain 30.9 dB; span 396 mV; raw offset 12-164 mV over 10 samples | met: every raw offset of the 40 samples lies inside the span (197 mV worst, ss_cold; span 340-417 mV over the corners) |
| R9 | the trim DAC's common-mode current on the starved diodes | units are matched source/sink pairs steered to either side, scaled from I0 (itr = 30 uA from CTL) | trim bench, trim_span and trim_dnl rows | 396 mV span, DNL 0.07 LSB | met at every corner (span 340 mV at ff_cold, DNL 0.17 LSB at ss_hot); the ends are steeper than the middle (failure 9) |
| R10 | calibration cannot see a zero input | series lvt transmission gates open and shunt switches tie S1's gates to v10 during cal | cal bench with 5 mV of source difference and a 2 mV tone during calibration, both signs (second review's case 2) | offset after calibration 13.1 mV worst of 10 samples, either sign | met at every corner (40 samples each sign) |
| R11 | trim set at maximum gain leaves offset at other gains | reported rows | cal bench, offset_x0 and offset_xm07 rows | up to 53 mV at x = 0 and 54 mV at x = -0.7 in 10 samples | reported, as the review asks; 80 mV and 74 mV at ss_cold |
| R12 | calibration on a dead or fast chain | the logic waits for synchronised bias_ok and 16 cycles; never raises cal_done without bias_ok; clock 20-25 MHz | logic bench (bias_ok missing, dropped, short), cal bench at 25 MHz | logic failures 0; done 1.58 us at 20 MHz | met |
| R13 | poly temperature coefficient left out | every bench's iref is a bandgap over the kit's res_high_po, so it follows 1/R with its tc; RL from the kit | ac bench at ss_hot | 185 MHz at ss_hot | met on the schematic |
| R14 | CI time | trim groups as one device with m = 2^k and mult = 2^k; 160 calibration runs in CI (40 for the locked rows, 120 for the second review's cases), about 25 s each, 8 at once | CI wall time printed by .ci/run | 413 s for the whole of CI on 8 cores | met |
