| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain of the whole circuit at typical, differential IF into the load over differential RF at the input pins | at least 4 | 6.2523 | dB | tt | 6.2523 | 6.2523 | met on the schematic |
| conversion gain, differential IF into 1 pF in parallel with 5 kohm over differential RF at the input pins, 0 dBm LO | at least 4 | 6.2523 | dB | tt | 6.2523 | 6.2523 | met on the schematic |
| tones at 2.400 and 2.425 GHz, -15 dBm each, extrapolated at 3:1 from the worse of the 75 and 150 MHz products | at least 3 | 6.6575 | dBm | tt | 6.6575 | 6.6575 | met on the schematic |
| stretch goal for IIP3 at typical | at least 10 | 6.6575 | dBm | tt | 6.6575 | 6.6575 | missed on the schematic (stretch) |
| supply power averaged over whole LO periods, LO running | at most 18 | 8.1099 | mW | tt | 8.1099 | 8.1099 | met on the schematic |
| least source-drain voltage of the weak-inversion PMOS branches under the two tones with the LO running | at least 100 | 216.24 | mV | tt | 216.24 | 216.24 | met on the schematic |
| least drain-source voltage of MN less its saturation voltage under the two tones with the LO running, the saturation voltage read from a one-finger copy of MN on each RF pin | at least 0 | 28.448 | mV | tt | 28.448 | 28.448 | met on the schematic |
| least source-drain voltage of the weak-inversion PMOS branches under the two tones, less 4 kT/q at the run's temperature | at least 0 | 112.78 | mV | tt | 112.78 | 112.78 | met on the schematic |
| least quad current of node A over its mean under the two tones, so the DC exceeds the RF peak by 25 % | at least 0.2 |  |  |  |  |  | not measured |
