| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain, differential IF into 1 pF in parallel with 5 kohm over differential RF at the input pins, 0 dBm LO | at least 4 | 5.78 | dB | fast_hot | 5.78 | 6.81 | met on the schematic |
| gain \| with a pipe | at least 10 | 6.99 | dBm | tt | 6.99 | 6.99 | missed on the schematic (stretch) |
