| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| replica bias, at least 0.3 V | at least 0.3 | 0.37266 | V | mos_ff | 0.37266 | 0.4742 | met on the schematic |
| replica bias, \|mean\| + 3 sigma over 3 samples | at least 0.2, at most 1 | 0.41835 | V | mos_tt, 3sigma of 3 samples | 0.41835 | 0.42428 | met on the schematic |
| bias_current | at most 1 | 38.255 | uA | mos_ff | 32.763 | 38.255 | missed on the schematic (stretch) |
