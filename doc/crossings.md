# BADGE at the specification's crossings

The specification asks, before the corners count as closed, for each block's
shortest bench to be run once, outside CI, at the crossings that its ranges
allow: slow and cold; fast and hot at low supply; passives against
transistors. Review G4 asked for the whole circuit's ac and thd benches there
as well, and the issues of the law's window and of power over x added the
trim and stab benches and four more crossings. A second configuration runs
the calibration with mismatch at the crossings of supply and temperature
that the sign-off corners leave out. This file records both runs.

## What was run

`make crossings` on a clean clone of commit 8a47e35 (OUT at 1.1 times the
current, failure note 120; the same circuit as the commit of the CI run that
the README's table names), on 2026-12-25: `signoff run
crossings/crossings.toml`, whose configuration (crossings/crossings.toml,
outside signoff/ so that CI does not run it) holds these corners:

| corner | devices | supply | temperature | poly and MIM |
|---|---|---|---|---|
| ss_cold_x | ss | 1.7 V | -40 C | high |
| ff_hot_lowv | ff | 1.7 V | 125 C | low |
| ss_polylow | ss | 1.8 V | 27 C | low |
| ff_polyhigh | ff | 1.8 V | 27 C | high |
| ff_cold_lowv | ff | 1.7 V | -40 C | low |
| ff_hot_highv | ff | 1.9 V | 125 C | low |
| ss_cold_polylow | ss | 1.7 V | -40 C | low |
| ff_hot_polyhigh | ff | 1.7 V | 125 C | high |

ss_cold_x and ff_hot_lowv are also sign-off corners (ss_cold and ff_hot).
The benches, with nominal devices (no mismatch): each block alone, bias
(benches/blocks/bias.sp), insw (benches/blocks/insw.sp), core_range
(benches/core_range.sp, the drawn core's extraction), trimblk
(benches/blocks/trim.sp), out (benches/blocks/out.sp) and comp
(benches/comp.sp); and the whole circuit, badge_core extracted and every
other block a schematic: ac (benches/ac.sp: gain range, law, bandwidth), thd
(benches/thd.sp: mid-code 32 and the end codes 0 and 63, each with the input
offset that such a part has), trim (benches/trim.sp: the trim's span and DNL
at maximum gain) and stab (benches/stab.sp: every loop's phase margin).
Verdict: **SIGNOFF PASS**; 5115.1 s of summed simulation time
(scripts/sim_time.py on the run's folders; the machine also ran a CI run at
the time, so the figure is high).

## Figures

The table is build/signoff/crossings/spec/table.md of that run, copied as it
was ("schematic" there means every block but the drawn core, whose extraction
is simulated).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| badge_bias's 1.2 V level (target 1.2 V +- 50 mV) | at least 1.15, at most 1.25 | 1.2079 | V | ff_hot_highv | 1.1949 | 1.2079 | met on the schematic |
| badge_bias's 1.0 V level (target 1.0 V +- 50 mV) | at least 0.95, at most 1.05 | 1.0067 | V | ff_hot_highv | 0.99571 | 1.0067 | met on the schematic |
| bias_ok with the reference current missing: must stay low (review R12) | at most 0.2 | 0.00028741 | V | ff_hot_highv | 1.8752e-09 | 0.00028741 | met on the schematic |
| badge_bias alone: en to the last time a current or level is outside 1 % (reported) | at most 600 | 302.36 | ns | ss_cold_x | 204.33 | 302.36 | met on the schematic (stretch) |
| badge_bias alone: en to bias_ok (reported) | no limit | 109.05 | ns | ss_cold_x | 65.124 | 109.05 | measured on the schematic (stretch) |
| badge_bias's output current into the core's diode (reported; follows 1/R of the poly) | no limit | 18.347 | uA | ss_cold_x | 16.96 | 24.399 | measured on the schematic (stretch) |
| Series gate's on-resistance, largest of both sides at 0.95 V and 1.05 V (reported) | no limit | 92.168 | ohm | ss_cold_x | 37.524 | 92.168 | measured on the schematic (stretch) |
| Shunt gate's on-resistance to v10 during calibration (reported) | no limit | 90.172 | ohm | ss_cold_x | 43.522 | 90.172 | measured on the schematic (stretch) |
| gp - gm during calibration with 5 mV of input difference (reported) | no limit | 9.4369e-09 | uV | ss_cold_x | 4.1078e-09 | 1.2998e-05 | measured on the schematic (stretch) |
| Gain range of the core alone, gp/gm to o2p/o2m, x from -0.7 to +0.7, OUT's input as its load | at least 24 | 25.689 | dB | ff_hot_highv | 25.689 | 32.725 | met |
| The core's gain at x = +0.7 (reported) | no limit | 12.816 | dB | ss_cold_x | 9.3861 | 12.816 | measured (stretch) |
| Trim DAC's DNL, block bench (architecture: 0.25 LSB) | at most 0.25 | 0.10213 | LSB | ff_hot_lowv | 0.024313 | 0.10213 | met on the schematic |
| Trim DAC's differential current span from mid-code, block bench (reported) | no limit | 59.047 | uA | ss_cold_x | 59.047 | 59.539 | measured on the schematic (stretch) |
| Trim DAC's largest common-mode output current over the codes (reported; review R9 wants none) | no limit | 0.282 | uA | ss_cold_x | 0.015224 | 0.282 | measured on the schematic (stretch) |
| OUT's output common mode against vocm = 0.9 V (+- 20 mV, as the startup bench's window) | at least 0.88, at most 0.92 | 0.89706 | V | ff_hot_polyhigh | 0.89706 | 0.89928 | met on the schematic |
| OUT's fixed gain (plan: 18-20 dB; reported) | no limit | 20.989 | dB | ss_cold_x | 17.977 | 20.989 | measured on the schematic (stretch) |
| OUT's -3 dB bandwidth with its block bench's source (reported) | no limit | 278.79 | MHz | ss_cold_x | 260.83 | 329.45 | measured on the schematic (stretch) |
| OUT's THD at 0.8 Vppd, 20 MHz (plan: its share 0.3 %; reported) | at most 0.3 | 0.83543 | % | ff_hot_lowv | 0.30697 | 0.83543 | missed on the schematic (stretch) |
| Comparator offset without mismatch (reported) | no limit | -0.106 | mV | ss_cold_x | -0.106 | -0.106 | measured on the schematic (stretch) |
| Comparator decision delay, clk edge to cmp, 1.5-2.5 mV of overdrive (the logic's port: cmp valid 2 ns after a rising clk edge) | at most 2 | 1.1482 | ns | ss_cold_x | 0.7454 | 1.1482 | met on the schematic |
| Gain range of the whole circuit, x from -0.7 to +0.7 (the specification's row, at the crossing) | at least 24 | 24.632 | dB | ff_hot_highv | 24.632 | 32.128 | met on the schematic |
| Largest deviation of gain in dB from a line fitted over the central 20 dB (the specification's row, at the crossing) | at most 1.5 | 1.3705 | dB | ff_hot_lowv | 0.98656 | 1.3705 | met on the schematic |
| Smallest -3 dB bandwidth over every gain setting (the specification's row, at the crossing) | at least 150 | 172.09 | MHz | ff_hot_polyhigh | 172.09 | 253.16 | met on the schematic |
| THD at 0.8 Vppd output, 20 MHz, maximum gain, mid-code (the specification's row, at the crossing) | at most 1 | 0.6665 | % | ff_hot_lowv | 0.07991 | 0.6665 | met on the schematic |
| THD at 0.8 Vppd output, 20 MHz, maximum gain, trim at code 0 or 63 with the input offset such a part has (project row, at the crossing) | at most 1 | 0.95786 | % | ff_cold_lowv | 0.51376 | 0.95786 | met on the schematic |
| Offset-trim span at maximum gain, smaller of the two directions from mid-code (the specification's row, at the crossing) | at least 300 | 305.33 | mV | ff_hot_polyhigh | 305.33 | 393.61 | met on the schematic |
| Trim DAC DNL at the output, x = +0.7, whole IP (architecture: 0.25 LSB; project row, at the crossing) | at most 0.25 | 0.12686 | LSB | ff_hot_lowv | 0.01601 | 0.12686 | met on the schematic |
| Smallest phase margin over every feedback loop of the IP (the specification's row, at the crossing) | at least 45 | 58.217 | deg | ff_cold_lowv | 58.217 | 62.634 | met on the schematic |

## Verdicts

- The specification's gain law holds at every crossing: 1.371 dB at
  ff_hot_lowv at most (0.99-1.37 dB over the eight), with the line fitted
  over the whole central 20 dB. The sign-off configuration judges the law,
  the range and the bandwidth at the ends of the input CM (0.95 and 1.05 V)
  at the five corners (rows gain_law_cm_ends, gain_range_cm_ends and
  bandwidth_cm_ends); the crossings run at 1.0 V.
- The gain range holds with 0.63 dB to spare at ff_hot_highv (24.63 dB), its
  least; the bandwidth is 172.1 MHz at least (ff_hot_polyhigh).
- THD at mid-code is 0.667 % at most (ff_hot_lowv); at the trim's end codes
  0.958 % at ff_cold_lowv, under 1 % with little margin.
- The trim's span is 305.3 mV at ff_hot_polyhigh, its least, over the 300 mV
  row; the loops keep 58.2 deg at least (ff_cold_lowv).
- Each block's own rows hold as in the table; OUT's own THD against its
  plan's share (0.3 %) is a stretch row that misses at every crossing, as at
  the corners: the whole circuit's THD row is the one that counts.

## The calibration at the crossings of supply and temperature

`signoff run crossings/calibration.toml` on a clean clone of commit 2ea6ba7
(the circuit of 8a47e35), on 2026-12-25: the cal bench (benches/cal.sp, the
whole IP from enable, the calibration logic in d_cosim, x = +0.7), 50
mismatch samples (seed 1) at each crossing of 1.7/1.9 V and -40/125 C that
the sign-off corners leave out, ss with high poly, ff with low, tt nominal.
The same `make crossings` on 8a47e35 had run this configuration at
tt_cold_lowv alone (its rows did not yet list their corners). Verdict:
**SIGNOFF OPEN**, the offset row missed and on the pending list
(calibration:spec:offset); 9112.3 s of summed simulation time, 400 runs.

| crossing | devices | supply | temperature | offset after calibration, largest (next) | offset before trim, largest | its sigma | done |
|---|---|---|---|---|---|---|---|
| ss_cold_highv | ss | 1.9 V | -40 C | **59.38 mV** (12.27) | 443.2 mV | 157.7 mV | 1.576 us |
| ss_hot_highv | ss | 1.9 V | 125 C | 19.74 mV (15.68) | 245.3 mV | 104.6 mV | 1.576 us |
| tt_cold_lowv | tt | 1.7 V | -40 C | 13.61 mV (12.52) | 328.3 mV | 127.7 mV | 1.576 us |
| tt_cold_highv | tt | 1.9 V | -40 C | 14.42 mV (13.55) | 383.5 mV | 141.0 mV | 1.576 us |
| tt_hot_lowv | tt | 1.7 V | 125 C | 13.40 mV (12.64) | 192.6 mV | 82.2 mV | 1.576 us |
| tt_hot_highv | tt | 1.9 V | 125 C | 13.12 mV (12.88) | 212.1 mV | 89.7 mV | 1.576 us |
| ff_cold_lowv | ff | 1.7 V | -40 C | 14.05 mV (11.76) | 271.1 mV | 109.0 mV | 1.526 us |
| ff_hot_highv | ff | 1.9 V | 125 C | 15.16 mV (15.02) | 163.2 mV | 68.7 mV | 1.526 us |

Limits: offset at most 25 mV (the specification's row), done within 2 us.
Figures read from each run's log (offset_mv, offset_raw_mv,
offset_raw_signed_mv, done_us) of that run; the sigma is over the 50 signed
offsets before trim.

- At ss, 1.9 V, -40 C sample 45 has -443.2 mV before trim; the search ends at
  code 63 and leaves 59.38 mV. The offset before trim follows the IP's gain
  at x = +0.7, highest there, and the trim's reach (code 63 removes about
  384 mV for that part) is 2.4 sigma of the spread. Failure notes 118 and
  119 give the attempts on the reach and what bars them (thd_end_codes at
  ff, -40 C; sat_margin at ff_hot).
- Every other sample at every crossing ends within 19.74 mV (ss_hot_highv),
  and the calibration ends within 1.576 us.
