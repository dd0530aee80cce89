| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| b_lo_low | at least 0.3 | 0.4422 | V | mos_ff | 0.4422 | 0.53842 | met on the schematic |
| b_lo_spread | at least 0.2, at most 1 | 0.47969 | V | mos_tt, 3sigma of 3 samples | 0.47969 | 0.49285 | met on the schematic |
| bias_current | at most 1 | 34.494 | uA | mos_ff | 29.29 | 34.494 | missed on the schematic (stretch) |
| b_lo_high | at most 0.3 | 0.53842 | V | mos_ss | 0.4422 | 0.53842 | missed on the schematic |
