# Output source rows too far from the n-well tie

The first draw of the 900 um output sources failed DRC with 8 LU.a markers (P+ Activ inside NWell more than 20 um from an nSD tie), all along the bottom row of sources.

Cause: XMOP and XMON were drawn as three rows of P N N P units, each unit of 15 fingers of 10 um, under the single n-well tie that ran above the one row of the earlier draw. The lower rows then stood too far from it.

Fix: an n-well tie runs between each pair of source rows, which now stand 1.4 um apart. It stays on Metal1, because the Metal2 stubs that join the gates of one row to the next cross it, and it is stacked up to the VDD trunk on the axis, where no stub runs.

Shown by `signoff run --only drc,lvs signoff/multiplier.toml` on the first draw, where LVS matched already. The fixed draw passed DRC and LVS in `signoff run -j 2 signoff/multiplier.toml` on commit ea04659.
