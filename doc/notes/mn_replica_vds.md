# MN ran 20 % below its replica current

MN carried 2.0 mA against the 2.6 mA that its VCM replica was fed, which took the quad current from 1.8 to 1.1 mA and cost about 1.5 dB of gain.

Cause: the replica is diode connected, so it works at VDS = VGS (0.64 V), while MN works at the level of node A (0.3 to 0.4 V). At L = 0.2 um the drain-induced barrier lowering makes that difference worth a fifth of the current.

Fix: the replica is fed about a quarter more current than its width ratio asks for, and the operating point is read from the whole mixer, not from the replica.

Figures are from ad-hoc ngspice runs of the schematic at tt, outside the repository, with the bias replicas fed by ideal currents where the bias block was not built yet.
