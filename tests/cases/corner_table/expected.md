### noise_1m

Input-referred noise density at 1 MHz, at most 25 nV/rtHz.

| corner | schematic | extracted | margin |
|---|---|---|---|
| tt_1v20 | 20.00 | 20.50 | 18.0% |
| ss_1v14 | 24.75 | 25.25 | -1.0%, missed |

### gain

DC gain into 1 pF, read at 10 Hz, at least 40 dB.

| corner | schematic | extracted | margin |
|---|---|---|---|
| tt_1v20 | 41.00 | 40.80 | 2.0% |
| ss_1v14 | 40.40 | 39.60 | -1.0%, missed |

### Stretch rows

| row | limit | where | schematic | extracted | margin |
|---|---|---|---|---|---|
| gate_area | at most 500 um2 | every corner | 499.5 | 505.0 | -1.0%, missed |
