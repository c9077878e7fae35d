| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reference within 1% after a 10 us VDDA ramp from zero | at most 20 | 17.5 | us | x_slow_cold_2v7 temp=-40 | met on the schematic |
