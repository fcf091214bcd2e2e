| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Readout amplifier phase margin | >= 60 | 65.04 | deg | ss_cold | 65.04 | 71.2 | pass |
| Cell spread after baseline | <= 1 | 0.052 | mV | tt | 0.031 | 0.052 | pass |
