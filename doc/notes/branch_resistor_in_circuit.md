# The fixed-drain optimum of the PMOS branch hurt the whole mixer

The branch sized from DC sweeps with the drains held at 0.4 V (R about 60 ohm) lowered the whole mixer's IIP3 at tt by 0.4 dB with MP at 7 uA and by 0.8 dB at 13 uA, compared with MP switched off (scratch runs, bias replicas fed by ideal currents).

Cause: in the mixer the drains sit on nodes A and B, which move with the LO and with the RF current through the switches. The in-circuit distortion of the transconductor then no longer matches the fixed-drain sweep, and the expanding PMOS term added to it.

Fix: R was raised to 2.1 kohm, where g1 R passes 0.5 and the degenerated branch's own g3 changes sign. With MP at about 8 uA this gained about 0.2 dB of whole-mixer IIP3 at tt over MP switched off. The branch is sized from whole-mixer two-tone runs, not from the fixed-drain sweep.
