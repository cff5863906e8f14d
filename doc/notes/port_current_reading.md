# The port current row read node A's slope, not the quad

The own row quad_current was meant to show that the quad never starves under the two tones. It read the current through 0 V sources at the multiplier's A and B ports in a bench copy of the top, and its pending reason put the slow_cold troughs down to MN nearing cut-off at the envelope peaks.

A scratch run of the two-tone deck on the schematic, with MN's and the switches' drain currents saved beside the port current, shows otherwise:

| Corner | Port current, least over mean | Switch channel current (XM1 plus XM2), least over mean | MN at the port trough, over its mean | Node A slope at the port trough (V/ns) |
|---|---|---|---|---|
| tt | 0.269 | 0.136 | 0.37 | -1.68 |
| slow_cold | 0.173 | 0.032 | 0.29 | -1.57 |
| fast_hot | 0.382 | 0.282 | 0.46 | -1.60 |

The trough falls at the LO crossover, where node A drops at about 1.6 V/ns and the port's capacitance takes part of MN's current. MN is far from cut-off there. The switches' own current falls lower than the port's at every corner, so a row on the channel current would miss at tt as well.

Fix: the row is renamed port_current and the bench's figure port_min_ratio, so both say what they read, and the pending reason now gives the cause above. The channel current cannot be read on the extracted multiplier, whose switches are renumbered, so the schematic figures stay in this note. Nothing in the circuit changed.
