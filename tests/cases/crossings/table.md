| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain | at least 12 | 17.5 | dB | ff_low_supply | 17.5 | 20.1 | met on the schematic |
