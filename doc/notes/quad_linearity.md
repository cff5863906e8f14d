# IIP3 is set by the quad, not the transconductor

The first whole-mixer runs gave +2 to +5 dBm at tt, while the transconductor alone reached +13 dBm and more with MP tuned.

Cause: with rppd loads the quad's DC current per node over the RF peak current is fixed by the gain and the load drop, and at 5 dB of gain and a 0.36 V drop it is only about 1.3. The switches' gate-source voltage, and with it node A and the charge on A's capacitance, then follow the RF envelope, and MN sees that swing on its drain.

What was tried (scratch runs, tt, -15 dBm per tone):

- terminating the LO to cut the swing of A: lower LO drive made the quad worse;
- wider switches: more capacitance on A, worse;
- PMOS sources on the outputs instead of on A and B, so that the switches carry all of MN's current: about 1.5 dB more gain at the same IIP3, but the sources leave saturation at slow_cold and add output noise, so it was not taken;
- a smaller current source (24/0.13 um) for less capacitance on A: 2 dB better, taken;
- a larger load drop: +1 dB of gain for -1 dB of IIP3.

Fix for now: the drop is held near 0.36 V and the gain near 5 dB, which meets the limits on the schematic with little margin. The own row quad_current keeps the case open.
