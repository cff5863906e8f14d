# Resampling uneven transient steps

We first resampled the ngspice record onto the uniform grid by linear interpolation. On a synthetic IF record with LO feedthrough at 2.3 and 4.6 GHz and uneven steps of 0.1 to 40 ps, this moved the 75 and 150 MHz products by up to 0.77 dB. Between the samples, the interpolation error of the large LO terms spreads into the product bins.

A cubic spline from scipy brought the error under 0.05 dB. However, the post script is started as `python3`, and that interpreter has numpy but no scipy. We therefore fit a cubic through the two samples on either side of each grid instant, in numpy alone. The worst error on the same record is under 0.08 dB, and under 0.02 dB for steps up to 25 ps.

Figures are from the spectrum tests on synthetic records.
