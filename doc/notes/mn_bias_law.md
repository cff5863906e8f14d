# MN's bias law against its third-order null

MN's third-order null moves with process and temperature, so a bias law that puts MN just past it at one corner can leave it short or far past at another. Three laws were compared for a 64/0.13 um MN. Overdrive, g3 and gm per side come from a DC sweep of one 4/0.13 um MN finger with its drain held at 0.32 V at each process and temperature (scratch ngspice runs of the kit's models), and the landed law's currents from the whole mixer's operating point on the schematic (scratch copies of the decks). The landed MN is 96 um wide.

| Condition | Null, overdrive (V) and density (uA/um) | Landed law (mA, mV past the null, g3 per um in mA/V^3, gm in mS) | Current law, I_Q at 37 uA/um at tt | Overdrive hold at 0.23 V |
|---|---|---|---|---|
| tt | 0.212, 33.4 | 1.82, -59, +0.47, 19.5 | 2.37, +12, -0.10, 19.7 | 2.49, +18, -0.15, 20.3 |
| slow_cold | 0.219, 32.3 | 1.48, -69, +0.61, 18.3 | 2.33, +13, -0.12, 20.7 | 2.28, +11, -0.10, 20.5 |
| fast_hot | 0.199, 31.2 | 2.45, -24, +0.17, 22.0 | 2.58, +33, -0.23, 19.3 | 2.55, +31, -0.21, 19.2 |
| ss_hot_low | 0.182, 24.2 | 1.78, -28, +0.20, 18.0 | 2.27, +45, -0.30, 17.6 | 2.31, +48, -0.31, 17.8 |
| ff_hot_low | 0.199, 31.2 | 2.27, -32, +0.23, 20.9 | 2.48, +27, -0.19, 18.9 | 2.55, +31, -0.21, 19.2 |
| ff_hot_low_wcs | 0.199, 31.2 | 1.69, -62, +0.43, 17.3 | 1.88, -7, +0.05, 16.0 | 2.55, +31, -0.21, 19.2 |
| ff_cold_high_wcs | 0.238, 41.3 | 1.39, -101, +0.83, 17.4 | 1.96, -33, +0.31, 18.8 | 2.46, -8, +0.08, 21.6 |

- The landed law keeps MN below its null everywhere, 24 to 101 mV short.
- A current copied from I_Q is flat over temperature and holds the three sign-off corners 12 to 33 mV past the null, but the null's density rises at cold and with fast transistors, and I_Q falls with wcs resistors, so it misses at ff with wcs passives, hot or cold.
- An overdrive hold follows the null best (from 8 mV short at ff, -40 C to 48 mV past at ss, 85 C) and keeps gm within 17.8 to 21.6 mS. It needs a replica that sets MN's gate one overdrive above a threshold copy, which the bias block does not have today.

A law was not put into the bias block, because the branch could not be made to cancel MN's term on the whole mixer (branch_as_knob.md) and MN past its null without it lowered the intercept (stack_past_null.md). The table is kept for the next revision of the plan.
