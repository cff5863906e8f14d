# Transconductor g3 from a DC sweep through the real VCM

The first budget run gave a polynomial IIP3 of 4.2 dBm at tt from the DC sweep of the transconductor, while the two-tone transient of the same set-up gave 11.6 dBm. The fit was not at fault. Orders 7 to 11 over +-0.2 to +-0.6 V all gave g3 within 0.2 % of each other.

The cause is VCM. The weak-inversion PMOS branches rectify the input, and in a DC sweep the bias block's VCM follows that current fully (16 mV lower at the two-tone peak of 0.32 V at tt, 21 mV at slow_cold). The common-mode shift lowers the gm of both MN devices together, which reads as a large compressive g3. In the two-tone run the same current arrives as a 25 MHz beat, and the 20 pF on VCM leaves a ripple below 0.5 mV. With VCM held at its rest level by an ideal source, the sweep gives g3 = -0.79 mA/V^3 instead of -4.49 mA/V^3 and a polynomial IIP3 of 11.8 dBm, within 0.2 dB of the two-tone result.

The budget now prints both sweeps and the VCM shift. Note that a model built on the real-VCM coefficients alone will predict an intercept several dB low. It needs either the held-VCM coefficients for IM3 or a low-pass path from the rectified current to VCM.

Figures are from `make budget`, on the schematic netlists.
