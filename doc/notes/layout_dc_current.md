# Metal widths for DC current

Sign-off does not check electromigration, so the drawn blocks are sized for it by a rule of our own. It is the project's conservative rule of thumb for aluminium 0.4 to 0.5 um thick at 125 C, and not a figure taken from the kit, because the kit's layout-rule document could not be read on this machine.

- At most 1 mA of DC per um of width on Metal1 to Metal5.
- At most 0.2 mA per cut in a via array.

We size every segment for the current that it carries at fast_hot (ff, 1.32 V, 85 C), the worst corner. The currents come from the schematic. A strap that gathers fingers is sized for their sum at that point.

| Path | DC at fast_hot |
|---|---|
| IA, IB (MN drains into the quad sources) | 2.9 mA each |
| One quad switch, mean over the LO cycle | 1.45 mA |
| VSS of mlm_transconductor (MN sources) | 5.8 mA |
| OUTP, OUTN from their output source | 1.4 mA each |
| OUTP, OUTN from their load R0 | 1.5 mA each |
| VDD of mlm_multiplier | 5.8 mA |
| Followers, branch lift, MP | below 0.1 mA |

## Cause

Both blocks were first routed at signal widths, and the DC paths ran on 0.3 to 0.8 um of metal with single cuts. The worst were the multiplier's VDD rail (0.3 um of Metal3 for 5.8 mA), its IA and IB lanes (0.3 um for 2.9 mA), the single via3 cut at every trunk, and in the transconductor the IA and IB buses (0.8 um of Metal4 for 2.9 mA) and the VSS tail from the MN row to its pin (0.6 um of Metal2 for 5.8 mA).

## Fix in mlm_transconductor

| Segment | DC | Drawn |
|---|---|---|
| MN source and drain fingers | 0.24 mA per strip | the generator's 0.26 um Metal1 and three via1 cuts (unchanged) |
| MN drain strap of a unit | 0.48 mA | 1.18 um of Metal2 (unchanged) |
| MN drain riser, two per unit | 0.73 mA | 0.8 um of Metal3, via2 and via3 of 2 x 3 cuts each |
| IA, IB bus up to the first IB unit | 1.45 mA | 1.5 um of Metal4 |
| IA, IB bus from there to the pins | 2.9 mA | 1.5 um of Metal4 and 1.5 um of Metal5, joined by a via4 strip of 122 cuts |
| VSS plate and its run to the pin | 5.8 mA | 3.9 um of Metal2 and 3.9 um of Metal3, joined by a via2 strip of 261 cuts |

The Metal5 straps of IA and IB have the same length, so the nodes stay alike. The MN row moved up by 1 um to make the VSS plate taller.

## Fix in mlm_multiplier

| Segment | DC | Drawn |
|---|---|---|
| Quad source or drain strip | 0.09 mA | one via2 cut (unchanged) |
| IA, IB lane, one Metal3 piece per unit | 0.18 mA | 0.3 um |
| Stack from each piece to the strap | 0.36 mA | via3 and via4 of 2 x 2 cuts each |
| IA, IB strap on Metal5, after the n-th unit | 0.36 n mA | 0.375 n um, at least 0.8 um and 3.0 um at the port |
| OUTP, OUTN lanes of the quad rows | 1.45 mA | 1.5 um of Metal3 |
| Output source lanes OUTP, OUTN | 1.4 mA | 1.5 um of Metal3 |
| Output source VDD lane | 1.4 mA on each side of the trunk | 1.5 um of Metal3 |
| Crossing of a lane and a wide trunk | up to 2.8 mA | via3 of 7 x 3 cuts |
| OUTP, OUTN trunks | up to 2.9 mA | 3.2 um of Metal4 |
| VDD trunk from the sources to the rail | 2.8 mA | 3.2 um of Metal4 (0.8 um below the sources) |
| Load end, per 1 um strip | 0.75 mA | Metal1 tab with four more via1 cuts (six in all), 1.0 um of Metal2, via2 of 2 x 3 cuts |
| Load lanes OUTP, OUTN | 1.5 mA | 1.6 um of Metal3 |
| VDD rail | 5.8 mA at the port | 3.2 um of Metal3 and 3.2 um of Metal4, joined by a via3 strip of 84 cuts |

The IA and IB lanes are cut into pieces, so that the narrow Metal3 never carries the sum of the row and the current between pieces is all on the strap. The strap widens by one unit's share at each stack. The IA and IB ports are now labelled at the ends of their Metal5 straps.

The cut counts were taken from the GDS that `make layout` writes.

## Cost

The figures before are from `signoff run -j 2` on each block's own configuration before the change, and the figures after from the same runs on the drawn fix. The node capacitance is the sum of the extracted capacitors on the net in the netlist of `signoff extract` (capacitance only).

| Block | Figure | Before | After |
|---|---|---|---|
| mlm_transconductor | area (um2) | 1432.8 | 1553.7 |
| | wiring capacitance (fF) | 177.3 | 183.1 |
| | IA (fF) | 53.8 | 57.3 |
| | IB (fF) | 51.7 | 54.9 |
| mlm_multiplier | area (um2) | 3893.3 | 4323.4 |
| | wiring capacitance (fF) | 344.9 | 376.6 |
| | IA (fF) | 49.1 | 49.0 |
| | IB (fF) | 49.3 | 49.4 |

In the multiplier a first try with a continuous 1 um Metal3 lane under a 2.2 um strap put 5.6 fF more on each node, most of it to the outputs. The cut lane with the tapered strap adds almost nothing, because the pieces also remove the Metal3 that ran between the units. In the transconductor the extracted coupling of IA grew mostly to VSS (1.5 fF) and to IB (1.4 fF), where the wider IB risers cross the IA bus.

## Whole mixer

With both blocks extracted after the fix and the IF buffer and the bias as schematics, `signoff sim signoff/mixer.toml mixing twotone --corner tt --samples 0` gave the figures below. Every row that the run judged was met, except the IIP3 stretch goal. The quad_current row gives no value on the extracted multiplier.

| Figure at tt | Value |
|---|---|
| Conversion gain | 6.25 dB |
| IIP3, -15 dBm per tone | +6.66 dBm |
| Least MN drain margin | 28.4 mV |
| Least MP source-drain voltage over 4 kT/q | 112.8 mV |

## Open points

- Each end of a 1 um load strip has three poly contacts, so at 0.75 mA a contact carries 0.25 mA. The contact count is set by the strip width, which the schematic fixes (2 um per load), so the layout cannot lower it. The rule above counts via cuts only, and the kit's own figures for contacts and for rppd current density were not available.
- The level above must take IA and IB on the full width of both metals (Metal4 and Metal5 at the transconductor's right edge, the 3.0 um end of the Metal5 strap in the multiplier) and the multiplier's VDD on both layers of its rail.
