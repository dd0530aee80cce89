| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input third-order intercept in 100 ohm | at least 0 | 1.478 | dBm | mos_tt | 1.478 | 1.6401 | met |
| input 1 dB compression point in 100 ohm | at least -10 | -8.231 | dBm | mos_tt | -8.231 | -8.1202 | met |
| SSB noise figure | at most 12 | 9.394 | dB | mos_tt | 9.394 | 9.394 | met (stretch) |
