# Followers took signal current and distortion

With the follower replica at full I_Q the followers carried about 0.12 mA at LO balance and took part of the RF current near every LO crossover, and their own current carried third-order products at an IIP3 of +3 to +10 dBm.

Cause: node A falls at each crossover, so the follower conducts exactly while the switches hand over, and its square-law current is then part of the signal path.

Fix: the follower replica runs at I_Q/4, so the followers carry about 30 uA at balance. This gained 0.2 dB of gain and 0.3 dB of IIP3 at every corner. Holding the quad off at crossover with stronger followers was also simulated; it moved up to a quarter of the RF current into the followers and lowered the gain, so it was not taken.

The gain and IIP3 changes are from `signoff sim signoff/mixer.toml mixing twotone` at the three corners, and the follower currents from ad-hoc runs at tt, all on the schematic.
