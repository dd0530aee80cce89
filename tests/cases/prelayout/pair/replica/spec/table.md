| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| replica_high | at most 0.3 | 0.53842 | V | mos_ss | 0.4422 | 0.53842 | missed on the schematic |
