# Stacked vias on the resistor ends broke the Metal3 area rule

The first draw also failed M3.d (Metal3 area at least 0.144 um2) at three places: the via2 and via3 stacks that take the RF ends of the terminations and of XRP onto the gate buses.

Cause: where a riser starts and ends at the same height, its Metal3 was only the 0.3 x 0.3 um of the stacked vias, 0.09 um2.

Fix: a riser's Metal3 now runs 0.25 um past each via centre, so a stack of 0.3 um width has 0.15 um2.

Shown by `signoff run signoff/transconductor.toml --only drc,lvs` on the first draw.
