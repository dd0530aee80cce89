| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input 1 dB compression point in 100 ohm | at least -10 | -8.2491 | dBm | mos_tt | -8.2491 | -8.1323 | met on the schematic |
