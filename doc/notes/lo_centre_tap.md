# Quad gates without a DC path from an AC-coupled LO

The LO was terminated by one rppd, XRLO, across LOP and LON, and nothing inside mlm_multiplier held the quad's gates at VLO. Every bench put the LO source on the VLO pin, which hid the fault, but an AC-coupled source or the planned on-chip LO buffer would have left the gates floating. The termination is now two halves, XRLOP and XRLON (8/1.58 um each), from the pins to a centre tap on the multiplier's new VLO port, in the same way as the RF termination taps VCM. A DC run of the block in ngspice gave 120.05 ohm across the pins at tt with the contacts included, and the model bench's LO sweep on the extracted core read the same. Note that the single XRLO had been 114.7 ohm, not the 120 ohm of its comment. The mixing and two-tone benches now drive the LO from ground through 20 pF in series with each 50 ohm half, and the mixing bench prints VLO's shift from its level with the LO at rest and its ripple. VLO holds without a change to mlm_bias. The figures after are from `signoff sim signoff/mixer.toml mixing twotone model --corner tt --samples 0` on commit 8b902d1 and `signoff run signoff/multiplier.toml` on commit 0f4d259, all on the extracted core. Those before are from the mixing and two-tone benches on commit 3d8f235, with the VLO prints added in a scratch copy, and the model agreement from the datasheet's table run.

| Figure, at tt unless named | Before | After |
|---|---|---|
| Conversion gain (dB) | 5.47 | 5.48 |
| IIP3, -15 dBm per tone (dBm) | +8.18 | +8.51 |
| Supply power (mW) | 8.61 | 8.61 |
| Model agreement (dB) | 0.73 | 0.74 |
| IF common-mode drift, mixing and two-tone (mV) | 0.69 and 1.30 | 0.74 and 1.34 |
| VLO mean less its level with the LO at rest (mV) | +0.10 | +0.21 |
| VLO ripple, peak to peak (mV) | 11.0 | 5.8 |
| Core gain at tt, slow_cold and fast_hot (dB) | 7.52, 6.46, 7.72 | 7.55, 6.48, 7.78 |

Most of the intercept's rise comes from the bench rather than the circuit. The two-tone deck of the run above, re-run in ngspice with the LO source back on VLO, gave +8.21 dBm, and with the halves shortened to 57.4 ohm each (114.9 ohm across the pins) and the source still AC-coupled it gave +8.48 dBm. With the source referenced to ground, the LO's common-mode current splits between the tap and the source halves instead of returning wholly through VLO, and VLO's ripple halves.
