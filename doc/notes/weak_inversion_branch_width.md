# Derivative-superposition branch did nothing at 16 um

With MP at 16/0.13 um, sweeping VPG moved the transconductor's two-tone IIP3 by no more than 1.5 dB, and g3 never crossed zero.

Cause: at the few microamps that cancel MN's g3, a 16 um PMOS is already in moderate inversion (its specific current is about 15 uA), so its g3 is small and turns negative as the current rises. The source is also driven with gate and bulk fixed, so the slope is 1/UT rather than 1/(n UT).

Fix: MP is 96/0.13 um, so the branch stays in weak inversion up to about 30 uA. With the drains held at a fixed voltage the sweep then shows a g3 null and a quasi-static IIP3 above +20 dBm between 7 and 30 uA at tt.

Figures are from ad-hoc ngspice runs of the schematic at tt, outside the repository, with the bias replicas fed by ideal currents where the bias block was not built yet.
