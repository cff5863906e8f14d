# Beta multiplier cascode in triode when hot at 1.08 V

With XMP1 and XMP2 at w=20u and XRX at l=30u, the cascode XM2C had 0.05 to 0.06 V across it against a saturation voltage of 0.15 V at ss and ff, 85 C and 1.08 V. I_GM is highest there, so both the PMOS VSG and I_GM x RX are largest, and the two NMOS devices need about ten thermal voltages between them.

We doubled the PMOS width and the width of the NMOS pair, shortened XRS from 12 to 8.5 um to keep I_GM near 30 uA, and shortened XRX to l=24u. XM2C now keeps 0.16 V (saturation voltage 0.14 V) at those corners, and XM2 keeps 0.11 V (0.10 V) at slow_cold. At ss, 85 C and 1.08 V with bcs passives, a crossing outside the signed-off set, XM2C still drops to 0.09 V. The reference works there but loses some supply rejection.

Figures are from ngspice runs of the bias block schematic (the reference benches and DC sweeps run outside the repository).
