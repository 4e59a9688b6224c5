| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cutoff error after trim | at least -4, at most 4 | -25.12 | % | tt_m40_3v0 range=0 | -25.12 | -24.87 | not run |
