# IF buffer: coupling time constant over the passive corners

The coupling time constant was asked to stay within 8 to 10.6 ns at every corner. cap_cmim moves by 10 % at its wcs and bcs corners and rppd by 10 % at its own, in the same direction, so the product spreads by 1.42 while the window allows 1.33. rhigh is worse (25 % and a temperature coefficient of -2300 ppm/K), and rsil would meet the three sign-off corners only through its temperature coefficient, which does not hold at the crossings.

We kept rppd and set 9.0 ns at tt, which gives 10.65 ns at slow_cold and 7.48 ns at fast_hot (0.34 dB lost at 75 MHz). The whole-IP benches must settle for five time constants of the slow_cold value, 53 ns.

Figures are from the buffer bench (`signoff sim signoff/mixer.toml buffer`) and ad-hoc runs of the buffer schematic.
