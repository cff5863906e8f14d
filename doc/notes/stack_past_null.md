# The 1.08 V stack with MN past its null

MN's saturation voltage rises with its overdrive, so moving MN from 0.15 V of overdrive to just past its null (about 0.22 V at slow_cold) has to be paid for somewhere in the 1.08 V stack. The stack was measured under two tones of -15 dBm with the LO running, on scratch copies of the schematic two-tone deck, with the output crest and trough, node A's crest and trough, and the saturation voltages of MN and the output sources saved. MN was 64/0.13 um at 33 uA/um at slow_cold (within 5 mV of its null there) and 39 uA/um at ss, 1.08 V, 85 C. Figures are in mV, least or largest over the record:

| Item | slow_cold, landed | slow_cold, MN past null | ss_hot_low, landed | ss_hot_low, MN past null |
|---|---|---|---|---|
| Output sources, VDD less the output crest less their saturation voltage | 24 | 40 | 0 | 9 |
| Output sources' saturation voltage | 111 | 128 | 165 | 186 |
| Output swing, crest to trough | 388 | 395 | 347 | 337 |
| Output trough less node A's crest | 39 | 29 | 24 | 39 |
| Node A's swing, crest to trough | 280 | 265 | 266 | 247 |
| MN's drain margin, least of VDS less its saturation voltage | +32 | -25 | +44 | -16 |
| Gain (dB) | 6.27 | 6.51 | 5.40 | 5.22 |
| IIP3 (dBm) | +8.30 | +6.55 | +5.96 | +4.88 |

Node A's swing at twice the LO is the largest item. The levers, each on the past-null design at slow_cold (and ss_hot_low):

| Lever | Node A swing | MN margin | Switch window | Gain (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|
| None | 265 (247) | -25 (-16) | 29 (39) | 6.51 (5.22) | +6.55 (+4.88) |
| LO termination 100 ohm, less LO at the gates | 251 (233) | -24 (-15) | 49 (60) | 6.39 (5.01) | +6.52 (+4.88) |
| Followers twice as wide | 263 (245) | -23 (-14) | 34 (45) | 6.47 (5.16) | +6.46 (+4.84) |
| R0 10 % lower, a smaller output swing | 266 (247) | -23 (-15) | 66 (74) | 5.93 (4.65) | +7.10 (+5.38) |
| LO termination 100 ohm and node A 30 mV higher | 252 (233) | -4 (+5) | 20 (31) | 6.45 (5.05) | +6.34 (+4.48) |

A smaller LO crest shrinks node A's swing at its crest, but MN's margin is set at A's trough, at the LO crossover, so it buys switch window rather than MN margin. The window it buys can then be spent raising node A, which is the only lever here that moves MN's margin: with both, the stack closes to within 4 mV at slow_cold, for 0.06 dB of gain against the past-null design, and the intercept stays about 2 dB below the landed design's. MN 10 to 15 mV past its null needs about 36 uA/um at slow_cold, a further 15 mV or so of stack that none of these levers leaves.

The design as landed was kept (see branch_as_knob.md), so none of these levers was applied.
