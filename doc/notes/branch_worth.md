# The branch is worth almost nothing on the extracted mixer

The own row branch_worth asks that the MP branches raise the whole mixer's two-tone IIP3 by at least 3 dB at tt. The branch bench runs the mixer beside a bench copy of the top with the VPG port of mlm_transconductor on VDD, so MP is off while its capacitance stays on the pins, under the two-tone bench's stimulus.

On the extracted transconductor and multiplier at tt (`signoff sim signoff/mixer.toml branch --corner tt --samples 0`):

| Device | IIP3 (dBm) | IIP3 from 2 f2 - f1 (dBm) | IF tone at 100 MHz (dB re 1 V peak) |
|---|---|---|---|
| mlm_mixer | +8.17 | +8.36 | -16.72 |
| MP's gate on VDD | +8.16 | +8.43 | -16.62 |

The branch is worth 0.015 dB, against 3 dB. The mixer's figure agrees with the two-tone bench's +8.18 dBm.

Cause, as far as earlier runs show: the branch cancels MN's third-order current, and that current does not set the mixer's intercept. On an earlier schematic, "The PMOS branches in the redesigned core" found MN's current alone to carry an output-referred intercept far above the core's, and "Intercept tuned on the whole mixer" (section Extraction) found that on the extracted core the intercept follows the LO swing at the gates and MN's current, not the branch's resistor or current.

Fix: none yet. The row stays missed and needs a pending entry until the branch is either made to count (with a transconductor whose own third order limits the mixer) or removed. `make branch` gives the same figure at slow_cold, fast_hot and ss, 1.08 V, 85 C once the transconductor and multiplier are final.
