# IF buffer: NMOS follower gain ceiling

The plan used an NMOS source follower for the IF buffer. Operating-point runs of sg13_lv_nmos at 0.9 mA with its source at 0.45 V gave gmb/gm of 0.08 to 0.10 at every length and corner, so the follower gain into 5 kohm and 1 pF cannot pass about 1 / (1 + gmb/gm + (gds + |Y_load|) / gm), near 0.83 for widths up to 400 um at 0.9 mA. More current does not help, because gds grows with gm. The coupling divider then takes a few percent more.

We changed to a PMOS follower with its n-well on its source, which has no body effect and reaches 0.94 from gate to output at 150 MHz. Its cost is that the gate sits close to VSS (see the gate bias note).

Figures are from the buffer bench (`signoff sim signoff/mixer.toml buffer`) and ad-hoc runs of the buffer schematic.
