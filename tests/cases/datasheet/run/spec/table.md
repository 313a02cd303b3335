| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| far-end eye height, slow corner | at least 60 | 158.8 | mV | ss | 158.8 | 158.8 | met on the schematic |
| energy per bit | at most 45 | 13.62 | pJ/bit | ff | 12.08 | 13.62 | met on the schematic |
| energy per bit (stretch) | at most 13 | 13.62 | pJ/bit | ff | 12.08 | 13.62 | not met on the schematic (stretch) |
| model against transistors | at most 20 | 12.4 | % | ss | 0.3 | 12.4 | met on the schematic |
| model eye at 1e-12 | at least 25 | 125.1 | mV | ff | 125.1 | 139.3 | met on the schematic |
| return loss at the pad | at least 12 | 17.503 | dB | ss temp=125 | 17.503 | 20.309 | met on the schematic |
| unit weight error after trim | at most 1.5 |  | % |  |  |  | not measured |
| failed checks of the logic bench | at most 0 | 0 | checks | tt | 0 | 0 | met |
| phase error of the divider | at most 5 | 2.5 | ps | ss | -0.5 | 2.5 | met on the schematic |
| offset over mismatch samples | at most 3 | 2.4 | mV | tt seed=2 | 1.2 | 2.4 | met on the schematic |
