| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reference within 1% after a 10 us VDDA ramp from zero | at most 20 | 17.5 | us | x_slow_cold_2v7 temp=-40 | 17.5 | 17.5 | met on the schematic |
| Error-amplifier loop phase margin | at least 45 | 41.2 | deg | x_fast_hot_3v0 temp=125 | 41.2 | 41.2 | not met on the schematic |
