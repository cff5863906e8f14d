# MN's null search crossed zero three times at ff, -40 C

The transconductor bench finds MN's third-order null from a DC sweep nested in a common offset of both RF source halves, fitting g3 at each offset. At the crossing ff, 1.32 V, -40 C with wcs passives the post script failed, because g3 changed sign three times over 0.112 to 0.235 V of overdrive.

Cause: the lowest crossing, at 0.174 V, is MN's null. Above about 0.2 V the bench's common-gate switches, whose gates stay at the VLO stand-in, leave saturation as MN's current grows, and g3 swings by tens of mA/V^3 with them.

Fix: the null is the lowest overdrive at which g3 turns from expansive to compressive, and a sweep in which it never does still fails. The crossing now reads MN 13 mV past its null there (`signoff sim signoff/crossings/crossings.toml transconductor`, scratch re-run of the post script on that corner's folder).
