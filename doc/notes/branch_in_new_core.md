# The PMOS branches in the redesigned core

The branch was sized in the first cut (R = 2.1 kohm, MP at about 8 uA) from whole-mixer runs in which the core set the intercept. After the core redesign it was swept again on the whole mixer at tt, at -15 dBm per tone, with VCM's replica current corrected for MP's DC:

| Branch | Gain (dB) | IIP3 (dBm) | IIP3 plus gain (dB) |
|---|---|---|---|
| R 2.1 kohm, MP 8 uA (kept) | 6.38 | +7.00 | 13.38 |
| R 2.1 kohm, MP 4 uA | 6.32 | +7.22 | 13.54 |
| R 2.1 kohm, MP 16 uA | 6.48 | +6.81 | 13.29 |
| R 1.05 kohm, MP 8 uA | 6.62 | +6.16 | 12.78 |
| R 4.2 kohm, MP 8 uA | 5.88 | +7.61 | 13.48 |
| MP gates on the supply | 6.87 | +6.51 | 13.39 |

The output-referred intercept moves by less than 0.2 dB except with the smaller R, because MN's current in the mixer now carries +15.9 dBm at tt, far above the core's +7 dBm. The changes in gain come mostly from the DC that the branch moves through the termination into VCM, which shifts MN's current. At fast_hot, where MN's current carries only +13.0 dBm, switching MP off cost 0.65 dB of output-referred intercept (12.27 to 11.62 dB). The branch was therefore kept as it was.

Figures are from scratch copies of the schematic, the two-tone deck that `signoff sim` wrote re-run in ngspice with more nodes saved.
