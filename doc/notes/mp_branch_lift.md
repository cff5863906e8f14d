# MP lost saturation at fast_hot

After the core redesign MP kept 123 and 221 mV of source-drain voltage at tt and slow_cold but only 28 mV at fast_hot, against 4 kT/q of 124 mV there.

Cause: at ff and 85 C, MN's gate-source voltage, and so VCM, fall to 0.56 V, while node A still peaks at about 0.54 V. MP's source sits at VCM less its own drop in R.

What was tried:
- a VLO replica with a smaller I_GM share, which lowered node A at fast_hot: 55 mV, at the cost of MN's margin there;
- a lift current into SP and SN from ideal sources (diagnostic only), 30 and 50 uA with VCM's replica current corrected: 104 and 138 mV at fast_hot with no change in gain or intercept.

Fix: rppd resistors of 11.4 kohm from the supply to SP and SN lift them by about 0.1 V. The VPG replica gets the same lift through eight times the resistance, and a resistor-fed NMOS mirror sinks the lift current from VCM, so the MN replica keeps its own current. MP now keeps 199, 250 and 142 mV at tt, slow_cold and fast_hot. The lift follows the supply, so it is smallest where the supply is lowest and MP has most margin.

Figures are from scratch copies of the schematic, at the three corners, with the two-tone deck that `signoff sim` wrote.
