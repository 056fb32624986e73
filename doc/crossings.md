# BADGE at the specification's crossings

The specification asks, before the corners count as closed, for each block's
shortest bench to be run once, outside CI, at the crossings that its ranges
allow: slow and cold; fast and hot at low supply; passives against
transistors. This file records that run.

## What was run

`make crossings` at commit 05703c8 plus the thd bench change of the next
commit (netlists as at 05703c8, badge_core drawn and extracted), on
2026-12-23: `signoff run crossings/crossings.toml`, whose configuration
(crossings/crossings.toml, outside signoff/ so that CI does not run it) holds
these corners:

| corner | devices | supply | temperature | poly and MIM |
|---|---|---|---|---|
| ss_cold_x | ss | 1.7 V | -40 C | high |
| ff_hot_lowv | ff | 1.7 V | 125 C | low |
| ss_polylow | ss | 1.8 V | 27 C | low |
| ff_polyhigh | ff | 1.8 V | 27 C | high |

and these benches, each a block alone with nominal devices (no mismatch):
bias (benches/blocks/bias.sp), insw (benches/blocks/insw.sp), core_range
(benches/core_range.sp, the drawn core's extraction), trimblk
(benches/blocks/trim.sp), out (benches/blocks/out.sp) and comp
(benches/comp.sp). Verdict: **SIGNOFF PASS** (every row with a limit met; the
stretch rows print figures and gate nothing).

One more run, by hand, because OUT's block bench showed its THD rising at
ff_hot_lowv: the whole circuit's thd bench at that crossing,
`signoff sim signoff/badge.toml thd --corner ff_cold --at temp=125 --at vdd=1.7`
(ff devices and low poly, as ff_cold, at 125 C and 1.7 V).

## Figures

The table is build/signoff/crossings/spec/table.md of that run, copied as it
was ("schematic" there means every block but the drawn core, whose extraction
is simulated).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| badge_bias's 1.2 V level (target 1.2 V +- 50 mV) | at least 1.15, at most 1.25 | 1.1738 | V | ss_cold_x | 1.1738 | 1.2232 | met on the schematic |
| badge_bias's 1.0 V level (target 1.0 V +- 50 mV) | at least 0.95, at most 1.05 | 0.9848 | V | ss_cold_x | 0.9848 | 1.0144 | met on the schematic |
| bias_ok with the reference current missing: must stay low (review R12) | at most 0.2 | 0.00021667 | V | ff_hot_lowv | 1.754e-09 | 0.00021667 | met on the schematic |
| badge_bias alone: en to the last time a current or level is outside 1 % (reported) | at most 600 | 298.38 | ns | ss_cold_x | 217.2 | 298.38 | met on the schematic (stretch) |
| badge_bias alone: en to bias_ok (reported) | no limit | 118.4 | ns | ss_cold_x | 61.89 | 118.4 | measured on the schematic (stretch) |
| badge_bias's output current into the core's diode (reported; follows 1/R of the poly) | no limit | 18.375 | uA | ss_cold_x | 17.993 | 24.066 | measured on the schematic (stretch) |
| Series gate's on-resistance, largest of both sides at 0.95 V and 1.05 V (reported) | no limit | 92.168 | ohm | ss_cold_x | 37.524 | 92.168 | measured on the schematic (stretch) |
| Shunt gate's on-resistance to v10 during calibration (reported) | no limit | 90.172 | ohm | ss_cold_x | 44.198 | 90.172 | measured on the schematic (stretch) |
| gp - gm during calibration with 5 mV of input difference (reported) | no limit | 9.4369e-09 | uV | ss_cold_x | 8.5487e-09 | 1.2998e-05 | measured on the schematic (stretch) |
| Gain range of the core alone, gp/gm to o2p/o2m, x from -0.7 to +0.7, OUT's input as its load | at least 24 | 29.032 | dB | ff_hot_lowv | 29.032 | 39.518 | met |
| The core's gain at x = +0.7 (reported) | no limit | 12.678 | dB | ss_cold_x | 6.5991 | 12.678 | measured (stretch) |
| Trim DAC's DNL, block bench (architecture: 0.25 LSB) | at most 0.25 | 0.037356 | LSB | ss_cold_x | 0.014089 | 0.037356 | met on the schematic |
| Trim DAC's differential current span from mid-code, block bench (reported) | no limit | 39.218 | uA | ss_cold_x | 39.218 | 39.41 | measured on the schematic (stretch) |
| Trim DAC's largest common-mode output current over the codes (reported; review R9 wants none) | no limit | 0.022937 | uA | ss_cold_x | 0.0040636 | 0.022937 | measured on the schematic (stretch) |
| OUT's output common mode against vocm = 0.9 V (+- 20 mV, as the startup bench's window) | at least 0.88, at most 0.92 | 0.89681 | V | ff_hot_lowv | 0.89681 | 0.89912 | met on the schematic |
| OUT's fixed gain (plan: 18-20 dB; reported) | no limit | 20.6 | dB | ss_cold_x | 17.612 | 20.6 | measured on the schematic (stretch) |
| OUT's -3 dB bandwidth with its block bench's source (reported) | no limit | 285.84 | MHz | ss_cold_x | 282.94 | 328.46 | measured on the schematic (stretch) |
| OUT's THD at 0.8 Vppd, 20 MHz (plan: its share 0.3 %; reported) | at most 0.3 | 0.80651 | % | ff_hot_lowv | 0.30816 | 0.80651 | missed on the schematic (stretch) |
| Comparator offset without mismatch (reported) | no limit | -0.106 | mV | ss_cold_x | -0.106 | -0.106 | measured on the schematic (stretch) |
| Comparator decision delay, clk edge to cmp, 1.5-2.5 mV of overdrive (the logic's port: cmp valid 2 ns after a rising clk edge) | at most 2 | 1.1482 | ns | ss_cold_x | 0.7608 | 1.1482 | met on the schematic |

Whole circuit, thd bench at ff devices, low poly, 125 C, 1.7 V (by hand, run
named above): THD 0.744 % at mid-code (limit 1 %, met), 1.06 % at the trim's
end codes (project row thd_end_codes, limit 1 %, missed, as at ff_cold), output
0.799 Vppd.

## Verdicts

- Every block works at every crossing; every row with a limit is met.
- OUT alone exceeds its planned THD share (0.3 %) at ff_hot_lowv (0.81 %) and
  at other crossings; the whole circuit at mid-code still meets the thd row
  there (0.74 %), with less margin than at the four corners (0.07-0.24 %).
  This is kept as a finding, not a row: the locked thd row runs at the four
  corners.
- THD at the trim's end codes misses 1 % at ff devices, cold or hot, as it does
  at ff_cold; it stays pending under thd_end_codes.
- Not run at the crossings: the whole-circuit benches other than thd (ac, cal,
  stab, startup, power, trim, op) and any mismatch sample.
