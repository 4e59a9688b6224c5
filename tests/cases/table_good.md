| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cutoff error after trim | at least -4, at most 4 | -25.12 | % | tt_m40_3v0 range=0 | -25.12 | -24.87 | missed on the schematic |
| THD at 0.4 Vpp differential output and fc/5 after trim | at most -40 | -42.5 | dBc | tt_m40_3v0 range=1 | -44.4 | -42.5 | met on the schematic |
