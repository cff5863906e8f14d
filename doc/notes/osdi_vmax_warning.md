# OSDI vmax warnings on the bias resistors

Some mismatch samples of the offset bench print "V(i1,c) voltage is greater than specified by vmax" for XRS and XRX, the beta multiplier's resistors, at slow_cold and fast_hot.

Cause: the kit's rppd model (r3_cmc) leaves vmax at its default of 9.9e9 V, so the warning only fires on a node voltage that no circuit can reach. It is printed during the first Newton attempt at the operating point, before ngspice starts dynamic gmin stepping, which then converges. The self-biased reference lets those first iterations wander.

Fix: none needed. The operating points that follow are real. In the redesigned mixer's offset run the two samples that printed it (slow_cold sample 12, fast_hot sample 22) gave -0.26 and -0.79 mV, inside the spread of the other samples, and their start-up and currents match the rest.

Figures are from `signoff sim signoff/mixer.toml offset --corner tt,slow_cold,fast_hot` on a scratch copy of the schematic.
