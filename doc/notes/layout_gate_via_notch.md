# Gate via notched against the gate contact pads

The first draw of mlm_transconductor failed M2.b with 32 markers, all beside the via2 squares on the MN gate bars or at the ends of the M2 line that joins the MP gate bars.

Cause: the kit's MOS generator draws the gate bar 0.2 um high on M2, and each gate contact adds a via1 pad that stands 0.045 um above and below the bar. A 0.3 um via2 square on the bar, or a joining line that ran past the last contact, left gaps of 0.04 to 0.05 um between its edge and those pads.

Fix: every gate bar that is used gets an M2 overlay 0.3 um high over its whole length (`gatebar` in layout/transconductor.tcl), which swallows the pads. The vias sit inside it, and the MP line runs exactly over the outer gate contacts.

Shown by `signoff run signoff/transconductor.toml --only drc,lvs` on the first draw.
