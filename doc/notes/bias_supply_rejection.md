# Beta multiplier followed the supply

The first beta multiplier (K = 4, L = 1 to 4 um, no cascode) moved I_GM by 10 to 13 % between 1.08 and 1.32 V at tt. The drain of XM2 sits at VDD minus a PMOS VSG and swings with the supply. The kit's NMOS shows a gds/I of 0.25 to 0.55 per volt at L = 2 to 4 um in moderate inversion, and the loop gain of about 2/3 at the working point multiplies the resulting error about three times. Going from L = 1 um to 4 um only brought it from 13 to 8 %.

We added the cascode XM2C. Its gate ncas is the top of XRX, in series with the diode XM1, so no extra bias branch is needed and the start-up still finds the loop through ncas. I_GM now stays within 2.2 % over the supply range.

Figures are from ngspice runs of the bias block schematic (the reference benches and DC sweeps run outside the repository).
