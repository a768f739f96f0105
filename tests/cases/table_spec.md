| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output noise density at 10 kHz, 30 mA, 1 uF | at most 300 | 233.7 | nV/rtHz | ff_hot | 191.6 | 233.7 | met on the schematic |
| phase margin of each loop | at least 45 | 12 | deg | ff_hot cout=0.3u esr=0 iload=30m | 12 | 81 | failed on the schematic |
