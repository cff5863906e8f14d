# Filter capacitor top plates too close

The first draw of the redesigned multiplier failed DRC with one TM1.b marker (TopMetal1 space at least 1.64 um) on the axis between XCOP and XCON.

Cause: the two cap_cmim cells were abutted so that their Metal5 bottom plates merged into one VSS plate. The generator keeps TopMetal1 0.8 um inside the cell edge, so the two top plates stood 1.6 um apart.

Fix: the cells stand 0.2 um apart, which gives 1.8 um between the top plates, and a 1 um Metal5 strip on the axis joins the bottom plates again.

Shown by `signoff run -j 2 signoff/multiplier.toml --only drc,lvs` on the first draw. LVS matched on that draw already.
