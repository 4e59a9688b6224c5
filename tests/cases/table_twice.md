| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cutoff error after trim | at least -4, at most 4 | 1.2 | % | tt_27_3v0 range=0 | 0.2 | 1.2 | met on the schematic |
| Cutoff error after trim | at least -4, at most 4 | -25.12 | % | tt_m40_3v0 range=0 | -25.12 | -24.87 | missed on the schematic |
