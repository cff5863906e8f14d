# MN lost a third of its linearity to its own drain

With its drains held at DC, the transconductor gave +11.6 dBm of IIP3 at tt. In the first-cut mixer the same MN current carried +7.0 dBm, and replacing MN and MP by current-controlled sources of the same DC current (diagnostic only) raised the whole mixer from +3.97 to +6.44 dBm and its gain by 1.1 dB.

Cause: node A swung 101 mV per tone at 2.4 GHz, more than MN's own gate (39 mV), because the quad presented about 100 ohm. MN's current depends strongly on its drain voltage at L = 0.13 to 0.2 um (the PSP model gives 6 % between 0.3 and 0.4 V at 2.4 mA), and MN also dipped out of saturation at every LO crossover, where node A was lowest (0.24 V against a saturation voltage near 0.26 V).

Fix: the four-times-wider quad cut the RF swing between A and B to 61 to 68 mV per tone. MN became 96/0.13 um, which lowers its saturation voltage at a higher gm, and the VLO replica now takes its current partly from I_GM so that node A's low point follows MN's saturation voltage over the corners. In the mixer MN's current now gives +15.9, +16.0 and +13.0 dBm at tt, slow_cold and fast_hot, and the own row mn_saturation follows MN's margin over the cycle.

Figures are from scratch copies of the schematic, the two-tone deck that `signoff sim` wrote re-run in ngspice with more nodes saved.
