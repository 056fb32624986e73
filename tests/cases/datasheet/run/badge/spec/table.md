| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain range, x from -0.7 to +0.7 | at least 24 | 1 | dB | tt | 1 | 1 | met on the schematic |
| Output offset after calibration | at most 25 | 1 | mV | tt | 1 | 1 | met on the schematic |
| Output offset before trim | no limit | 1 | mV | tt | 1 | 1 | measured on the schematic (stretch) |
| Supply power | at most 9 | 1 | mW | tt | 1 | 1 | met on the schematic |
| Model gain against x | at most 0.5 | 1 | dB | tt | 1 | 1 | met on the schematic |
| Failures of the logic bench | at most 0 | 1 |  | tt | 1 | 1 | met |
| Area of the drawn core | no limit | 1 | um2 | tt | 1 | 1 | measured (stretch) |
| Output offset at x = 0 after calibration | no limit | 1 | mV | tt | 1 | 1 | measured on the schematic (stretch) |
| Output offset at x = -0.7 after calibration | no limit | 1 | mV | tt | 1 | 1 | measured on the schematic (stretch) |
| Output offset at x = 0 after a recalibration there | at most 25 | 1 | mV | tt | 1 | 1 | met on the schematic |
| Output offset at x = -0.7 after a recalibration there | at most 25 | 1 | mV | tt | 1 | 1 | met on the schematic |
| Recalibration requested without dropping en: recal rising to cal_done rising | at most 2 | 1.6 | us | ss_hot | 1.5 | 1.6 | met on the schematic |
| Comparator offset, sigma | at most 2 | 1 | mV | tt | 1 | 1 | met on the schematic |
