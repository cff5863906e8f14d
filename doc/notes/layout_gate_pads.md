# Metal errors at the gate pads and lane ends

Magic's full DRC of the first script reported 57 errors: Metal2 spacing (M2.b) at every quad gate stub, Metal2 minimum area (M2.d) at four follower gate pads, and Metal3 minimum area (M3.d) at five lane vias. Shortening the via columns later added more minimum-area errors.

Cause: the gate stub of each quad unit rose from the unit centre, 0.09 um from the via pads of the two gates beside it, which left a notch. The single-finger followers have one lone gate pad on each side, 0.2 by 0.29 um, and the side without a stub stayed below the minimum area. The bias channel ended at x = 0 and the load's output lanes at 1 um from the centre, so some stubs met no lane. A via column of 0.4 um, the first length tried for a middle lane, left its strip below the Metal2 minimum area.

Fix: the stub now meets the gate nearest the unit centre, a lone pad is widened to 0.52 um, every channel spans the rows that it serves, and no via column is shorter than 0.63 um.

The errors were seen with `drc check` in Magic (style drc(full)) on the script's cell, and the clean script passed DRC in `signoff run signoff/multiplier.toml --only drc,lvs`.
