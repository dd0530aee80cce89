| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IF offset, three sigma | at least -10, at most 10 | -9 | mV | mos_tt, 3sigma of 3 samples | -9 | 3 | met on the schematic |
