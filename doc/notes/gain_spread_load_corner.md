# Gain fell below 4 dB at fast_hot

The first complete mixer gave 4.3 dB at tt, 4.7 dB at slow_cold and 3.4 dB at fast_hot.

Cause: MN's gm is nearly flat over the corners, while R0 is an rppd resistor that moves 10 % with the passive corner, so the gain follows R0. A quad current drawn only from I_Q also kept the drop at slow_cold as high as at tt, where the supply is 0.12 V lower, which cost IIP3 there.

Fix: the MN current now comes mostly from I_GM, the follower current was cut (see the follower note), and R0 went from 250 to 280 ohm. Gain is 5.1, 5.0 and 4.2 dB and IIP3 +4.0, +3.3 and +4.9 dBm at tt, slow_cold and fast_hot.

The final figures are from `signoff run signoff/mixer.toml`, on the schematic netlists.
