# Bottom-lane strips lost their vias

After the via columns were shortened, `signoff extract signoff/multiplier.toml mlm_multiplier` failed its match: 29 NMOS devices (parallel ones merged) and 36 nets in the layout against 6 and 10 in the schematic.

Cause: the coverage for a strip whose lane lies below the centre is written "+N", which anchors the via column at the strip's bottom end. The script built that value inside a Tcl expr, which returned the number N without its sign, so the generator centred the column. The lane via of every bottom-lane strip then sat on a separate piece of Metal2, and those strips were open.

Fix: the coverage is returned as a string, never through expr. Magic's DRC showed the cause as a 0.19 um Metal2 gap (M2.b) between each lone lane via and its strip.
