| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain | at least -6 | -5.99 | dB | mos_ss | -5.99 | -2.5771 | met |
| IF offset, three sigma | at least -10, at most 10 | 6.9159 | mV | mos_tt, 3sigma of 3 samples | -2.2492 | 6.9159 | met |
| core area | at most 20000 | 493.72 | um2 | the bounding box of mixer_core | 493.72 | 493.72 | met |
| noise figure | at most 12 | 9.4841 | dB | mos_tt | 9.4841 | 9.4841 | met (stretch) |
