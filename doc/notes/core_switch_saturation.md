# Quad switches in triode at the LO peaks

The first cut gave an output-referred intercept (IIP3 plus gain) of 9.1, 8.3 and 9.1 dB at tt, slow_cold and fast_hot, and every lever tried on it traded gain for intercept.

Cause: the LO reached the quad gates with its full 0.45 V peak, so node A followed the larger gate up to 0.63 V at each LO peak while the core output fell to 0.54 V on the IF troughs. The switch that carried the whole current then sat deep in triode, and the IF swing on its drain moved node A, and with it MN's drain. The distortion grew with the output swing, which is why the output-referred intercept stayed put. With MN and MP replaced by current-controlled sources (diagnostic only), raising VLO moved the intercept down and lowering it moved it up, and every extra 0.1 V between the output trough and node A's crest gained 1 to 2 dB.

Fix, in steps (tt, -15 dBm per tone, gain at the pins for the same tones):

| Step | Gain (dB) | IIP3 (dBm) | Output trough less A crest (V) |
|---|---|---|---|
| First cut | 4.79 | +3.97 | -0.10 |
| LO terminated in 100 ohm across its pins, quad unchanged | 3.1 | +3.7 | 0.14 |
| Quad four times wider, VLO held at 0.82 V | 4.74 | +5.22 | 0.02 |
| Sources moved from nodes A and B to the outputs | 3.8 | +6.4 | 0.06 |
| Output sources 160/0.5 um, loads 340 ohm, VLO held at 0.80 V | 3.84 | +8.41 | 0.21 |
| As committed, MN 96/0.13 um and the bias reworked | 6.38 | +7.00 | 0.12 |

The halved LO keeps the swing of node A near 0.22 V instead of 0.39 V. The wider quad stays hard-switched in moderate inversion with the smaller LO and halves the RF voltage on MN's drain. With the sources on the outputs the quad carries the whole MN current, and the loads carry only what sets the output level. The output sources then need a low saturation voltage at the output crest, which fixed their size at 300/0.5 um, and their current mix had to follow MN's current over the corners (see the bias in ip/bias.spice).

The last row trades some of that for gain, which the redesigned MN supplies. Figures are from scratch copies of the schematic, the two-tone deck that `signoff sim` wrote for tt re-run in ngspice with more nodes saved. VLO was set by an ideal source in the third and later steps of that table while the replica was redesigned, so those rows are diagnostics only.
