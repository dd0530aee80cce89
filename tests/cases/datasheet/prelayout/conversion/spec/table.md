| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain | at least -6 | -2.5498 | dB | mos_tt | -2.5498 | -2.4173 | met on the schematic |
