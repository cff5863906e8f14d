# The branch could not be made the knob of the third-order balance

The plan was to run MN just past its third-order null, so that its own g3 is small and compressive, and to let a lightly degenerated weak-inversion branch cancel it and set the net balance against the core. The branch's worth is judged as the whole mixer's IIP3 with the branch less its IIP3 with MP's gates on the supply (capacitance kept). Three attempts, each swept over the branch's resistor and current, never reached +0.3 dB of worth, against the 3 dB that the own row branch_worth asks. The design as landed was kept, because none of the candidates raised the least IIP3 over the corners and all of them left MN's drain margin negative.

## Attempts

Each figure is from a scratch copy of the schematic decks that `signoff sim signoff/mixer.toml mixing twotone --schematic` writes, with the cells changed and the decks rerun in ngspice at tt, two tones of -15 dBm. MN is 64/0.13 um (16 fingers) at about 2.3 mA, 36 uA/um, which is 10 to 15 mV past its null at tt. MP's gate is tied to VDD in a copy of the top for the "off" figure. The landed design gives +8.98 dBm here.

| Attempt | Branch (R, MP, MP's current) | IIP3 with branch (dBm) | IIP3, MP off (dBm) | Worth (dB) | MN margin (mV) |
|---|---|---|---|---|---|
| 1. MN past its null, gates on the pins as now | 0.3 to 1.3 kohm, 24 um, 2.3 to 5.8 uA | +7.88 to +8.26 | +8.38 to +8.50 | -0.59 to -0.15 | -12 to -6 |
| 2. As 1, MN's gates AC-coupled (2 pF) from their own replica through 320 ohm | 0.3 and 0.65 kohm, 24 um, 2.4 to 10.5 uA | +9.60 to +9.87 | +9.56 to +9.65 | +0.04 to +0.23 | -14 to -12 |
| 3. As 1 or 2, a branch ten times stronger | 0.16 and 0.3 kohm, 48 um, 20 to 38 uA | +3.77 to +6.54 | +6.59 to +7.04 | -2.82 to -0.50 | -8 to +3 |

More current in the branch makes the intercept worse in every attempt, and the branch with its drains uncrossed is worse too (-0.16 to -1.04 dB). MP's capacitance also counts: MP at 48 um with its gates on the supply costs 1.5 to 2.3 dB against 24 um.

The AC coupling of attempt 2 needs a separate MN gate replica, which was fed from a resistor at tt only, so it was not run at the other corners.

## Why

Scratch diagnostics on the transconductor alone, with ideal holds where named:

- With VCM held by an ideal source and the drains held at 0.31 V, a branch of 4.8 uA at about 0.3 kohm adds an expansive g3 of +9.7 mA/V^3 (per side, against the pin voltage), half of MN's compressive -19 mA/V^3. With VCM on the bias block's replica the same branch reads -11.6 mA/V^3. The rectified branch current flows through the termination into VCM, whose impedance (about 100 ohm at DC, and 90 ohm at the 25 MHz beat with the 20 pF) turns it into a common-mode gate voltage, and MN's large g2 makes a compressive third-order term from it. This is the finding R4 of the first review made for the first cut, and it grows with MN's g2.
- In a two-tone run with the drains held, the branch alone gives a third-order product in phase with the fundamental (expansive) and MN alone one at -176 degrees (compressive). Together, the branch adds a product at about +70 degrees, mostly in quadrature with MN's, so it cannot cancel it. The branch draws its distortion current from the RF pin, whose 25 ohm source impedance turns it into a gate voltage that MN, with 50 times the branch's gm, amplifies with the opposite sign, and the series R and MP's capacitance turn the phase.
- MN's own g3 also depends on its drain. With the drains held by ideal sources MN reads +1.40 mA/V^3 at tt (below its null), but on the common-gate switches of the transconductor bench it reads -1.66 mA/V^3, about 23 mV past its null, because node A falls as MN's current rises and MN's threshold rises with it (drain-induced barrier lowering at L = 0.13 um).

So the branch as specified cannot cancel MN's term in this mixer: what it cancels is taken back through the RF pin and VCM, and the core's product, not the transconductor's, sets the intercept. The branch's row stays pending with its best figure, +0.23 dB (attempt 2, schematic, tt).

## The row on the landed design

The branch bench runs the mixer beside a bench copy of the top with the VPG port of mlm_transconductor on VDD, under the two-tone bench's stimulus. On the extracted transconductor and multiplier at tt (`signoff sim signoff/mixer.toml branch --corner tt --samples 0`):

| Device | IIP3 (dBm) | IIP3 from 2 f2 - f1 (dBm) | IF tone at 100 MHz (dB re 1 V peak) |
|---|---|---|---|
| mlm_mixer | +8.17 | +8.36 | -16.72 |
| MP's gate on VDD | +8.16 | +8.43 | -16.62 |

The branch is worth 0.015 dB against 3 dB, and the mixer's figure agrees with the two-tone bench's +8.18 dBm.

## Levers left

- Decoupling MN's gates from the pins' common mode (attempt 2) raised the intercept by 0.7 to 0.9 dB at tt with the branch off, but it changes the architecture (a new gate replica, coupling capacitors at the input) and needs its own review, and it left MN's drain margin negative.
- A branch whose rectified current does not return through the pins (for example a weak-inversion device that supplies the matching even-order current at SP) was not tried.
