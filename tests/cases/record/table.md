| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| target_high | at most 3 | 2.826 | V | slow_cold_bcs | 2.563 | 2.826 | met |
