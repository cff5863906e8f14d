# Quad current near zero at slow_cold

The own row quad_current asks that the least quad current of node A stay above a fifth of its mean under the two tones. After the core redesign it reads 0.18, 0.06 and 0.32 at tt, slow_cold and fast_hot on the schematic.

Cause: the quad now carries the whole MN current, but MN itself is driven nearly to cut-off at the two-tone peaks at slow_cold, where its gm per unit of current is highest (1.75 mA of DC against a peak of 1.5 mA).

What was tried, with the row's figure at slow_cold:
- first cut, quad fed from I_Q after the sources on nodes A and B: 0.0063;
- MN fed with a larger I_Q share, 16 % more current at slow_cold: 0.076, with 0.6 to 1.1 dB less intercept because node A then sat lower against MN's saturation voltage;
- MN narrowed to 72/0.13 um at the same current, for more overdrive: 0.08, with 0.5 dB less gain at fast_hot.

The best is 0.08. More current at slow_cold alone would reach the row, but it moves the node A window that both MN and the switches need, and the intercept, which the row was meant to protect, is already 6.4 dBm there. The row stays pending. Note also that on the extracted multiplier the quad's switches are renumbered, so the two-tone bench cannot read this figure; the budget reads it on the schematic.

Figures are from scratch copies of the schematic with the two-tone deck that `signoff sim` wrote.
