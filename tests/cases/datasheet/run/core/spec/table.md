| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain range of the drawn core alone | at least 24 | 30 | dB | ss_hot | 30 | 32 | met |
