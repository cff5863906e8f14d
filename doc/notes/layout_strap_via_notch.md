# Drain via stood out of a narrow strap

With the size variables changed to MP at 80 um (fingers of 1.67 um), MN at 20 fingers and R at 6 um, the layout failed M2.b with 8 markers at the MP drain risers. The committed sizes passed.

Cause: the narrower fingers give source and drain via bands of 0.44 um, and the risers' via2 was 0.5 um high. Its M2 stood 0.03 um out of the strap, 0.04 um from the via pads that the generator draws on the neighbouring fingers.

Fix: the via2 of every riser is 0.3 um high whatever the riser width. The variant above and one with MP at 112 um, MN at 28 fingers and R at 12 um then passed DRC and LVS.

Shown by `signoff run signoff/transconductor.toml --only drc,lvs,pex` on scratch copies with the changed sizes in both the script and ip/transconductor.spice.
