# Composing the intercept split

The budget splits the two-tone intercept into the transconductor with its drains replayed from the whole mixer, the core on a linear controlled source, the IF buffer, and their cascade. Two things went wrong on the way, and the cascade still reads low.

## Controlled source subtracted the drain admittance twice

We first set the controlled source's Gm from the current that the transconductor delivers into the swinging drains (the replay's fundamental, 13.1 mS per side at tt). MN and MP stay in place beside that source with their own drain admittance, so the admittance was taken off the signal twice. The core then gave 133 mV at its outputs against 156 mV in the whole mixer, 1.4 dB low.

Fix: Gm is now the short-circuit transconductance at 2.4 GHz from an AC run of the transconductor with its drains held (14.1 mS per side at tt), which with the held MN and MP makes a Norton equivalent. The core's gain from the pins is still 0.86 dB under the whole mixer's at tt (0.31 dB at slow_cold, 1.59 dB at fast_hot), and we have not isolated the rest. Note that a source at rest carries none of the modulation of MN at twice the LO frequency. In the whole mixer that modulation puts 34 uA at 2.2 GHz (2 LO - RF) into A and B, against 13 uA on the controlled source in an ad-hoc run with Gm at 14.25 mS.

## Replay by PWL was slow and off

A PWL source with one point per recorded sample put a breakpoint at every sample. The replay took 67 s at tt instead of 16 s for held drains, and its intercept was 0.11 dB from that of the current measured in the whole mixer. An XSPICE filesource on the same record took 24 s and came within 0.03 dB. The budget now uses the filesource, and its whole-mixer run has 0 V sources in the transconductor drains, so the replay error is printed at every corner (0.025 dB or less at the three corners).

## What the split shows

- With its drains replayed, the transconductor gives +6.1 to +6.7 dBm, against +11.6 to +12.3 dBm with the drains held at DC. The swing of A and B costs it about 5.5 dB.
- The core on the controlled source gives +3.0 dBm at slow_cold, +5.5 dBm at tt and +8.9 dBm at fast_hot. The IF buffer gives +19.4 to +23.7 dBm.
- The cascade of the three reads 1.22, 1.94 and 0.36 dB below the whole mixer. MN's drain admittance acts in both the transconductor and the core rows, and the in-phase sum assumes that every third-order term adds, so both can push the cascade low. The core's lower gain on the controlled source pushes it the other way.

Figures are from `make budget` on the schematic netlists at tt, slow_cold and fast_hot, except the PWL replay, the first Gm and the 2.2 GHz currents, which come from ad-hoc runs of the budget's tt decks in its run folder.
