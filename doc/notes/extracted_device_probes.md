# Benches that probed the multiplier's devices failed once it was drawn

With mlm_multiplier extracted, `signoff sim signoff/mixer.toml mixing twotone --corner tt` gave no two-tone figures: ngspice stopped at the quad current (no such vector as quad_a). The start-up bench reads the current of XMSA in the same way and would have failed too.

Cause: the extracted netlist has one device per finger, renumbered, so @n.xdut.xcore.xm1 and @n.xdut.xcore.xmsa no longer exist. Only the nets labelled in the top cell can be probed.

Fix: the start-up bench reads the current sources at their mirror diode XMBR in the bias block, which sets their gate. The two-tone bench no longer prints quad_min_ratio, so the quad_current row stays pending, and `make budget` runs on the schematic, where it still reads the quad currents.

The transconductor bench hit the same failure after the redraw for the 96/0.13 um pair, when it also printed the MN and MP drain currents: `signoff run signoff/transconductor.toml` gave no gm_2g4 at any corner (no such device n.xdut.xmpp.nsg13_lv_pmos). It now prints node voltages only, SP among them, which the layout labels.
