# IF buffer: gate-drain overlap and input loading

The first PMOS cut (w=600u l=0.2u, 2.4 pF coupling) gave 0.855 at 150 MHz, although the follower alone gave 0.95. The gate load was 0.25 pF, not the 0.02 pF expected from the bootstrapped gate capacitance. The kit model puts the gate-drain overlap (cgdol, about 0.38 fF per um of width) outside cgd, and with the drain on VSS that overlap is not bootstrapped.

The second finding was that at IF the bias resistor appears across the core load R0 (about 350 ohm), because the coupling capacitor is a short there. With the time constant fixed near 9 ns, a larger capacitor lowers the divider loss but also the bias resistance, and so loads the core harder. The product of the two losses is set by the gate load, so we cut the follower to w=300u and chose 1.95 pF and 4.2 kohm, close to the best gain from the core's open-circuit voltage (`acore_150m`, 0.80 to 0.83) while `abuf_150m` stays at 0.86 or more.

Figures are from the buffer bench (`signoff sim signoff/mixer.toml buffer`) and ad-hoc runs of the buffer schematic.
