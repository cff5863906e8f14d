# Nodes A and B carried twice their estimated wiring capacitance

The first drawn multiplier put 43.7 fF of wiring capacitance on IA and 42.7 fF on IB, against the 20 fF that the schematic estimated. Most of it was coupling to the outputs (11.3 fF from IA to each of OUTP and OUTN) and to VDD (12.5 fF).

Cause: the MOS generator covers every source and drain strip with Metal2 over its full height, so each node A strip ran beside two drain or supply strips, and every Metal3 lane crossed all the strips of its row. The lanes also sat only 0.25 um apart.

Fix: the lanes moved to a 0.7 um pitch, and each strip's via column now reaches only its own lane (the generator's viadrn and viasrc coverage, anchored at the strip end). A column is kept at 0.63 um or more for the Metal2 minimum area. The wider pitch alone gave 38.5 fF; with the short columns IA carries 27.9 fF and IB 27.6 fF, of which 6.9 fF goes to each output and 7.3 fF to VDD.

The capacitances are the sums of the Cw lines that `signoff extract signoff/multiplier.toml mlm_multiplier` wrote to build/extracted/mlm_multiplier.spice after each change.

The redesigned core has switches four times wider (128 um each), drawn as units of eight 4 um fingers with the same lanes and via columns. IA then carries 49.0 fF and IB 49.3 fF, of which 19.4 fF goes to each output, 3.9 fF to each LO line and 1.6 fF to VDD. That is 0.38 fF per micron of switch width against 0.87 fF in the first draw. The figures are from build/extracted/mlm_multiplier.spice as written by `signoff extract signoff/multiplier.toml mlm_multiplier`.
