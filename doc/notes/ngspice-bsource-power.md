# Odd powers in B sources

A behavioural check deck built a cubic as `x**3` in a B source and gave an IIP3 near +48 dBm instead of +19 dBm. ngspice takes the magnitude of a negative base, so `(-2)**3` is +8 and the term has no odd part.

Write odd powers as products (`x*x*x`) in bench B sources.
