| Row | Limit | Worst | Unit | Where | Least | Greatest |
|---|---|---|---|---|---|---|
| PRBS7 bit errors | at most 0 | 0 | bits | tt | 0 | 0 |
