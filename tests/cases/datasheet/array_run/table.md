| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| return loss at the pad, drawn array | at least 12 | 17.4 | dB | ss temp=125 | 17.4 | 20.2 | met |
