| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| b_lo_low | at least 0.3 | 0.4422 | V | mos_ff | 0.4422 | 0.53842 | met on the schematic |
