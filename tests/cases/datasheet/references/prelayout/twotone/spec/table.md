| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input third-order intercept in 100 ohm | at least 0 | 1.4582 | dBm | mos_tt | 1.4582 | 1.6212 | met on the schematic |
