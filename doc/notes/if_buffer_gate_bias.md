# IF buffer: gate bias near VSS and the common-mode time constant

The PMOS follower VSG at 0.9 mA is 0.58 V at slow_cold and 0.41 V at fast_hot, so a gate bias that keeps the outputs at 0.4 to 0.6 V with 0.1 V of margin lies between 0 and about 0.1 V and must follow the VSG. A fixed VBG left a window of at most 15 mV at the sizes we tried, and a bias block cannot sink a replica current at such a low node with a transistor.

A replica diode from the target level with an rhigh resistor to VSS tracked the VSG well (outputs within 0.03 V over the corners), but the node it made had about 30 kohm of resistance. A 0.2 V step of the core level then left 55 to 70 % of the step on the outputs 50 ns later, because the coupling capacitors discharge through that node in common mode. The LO start in the whole-IP benches makes exactly such a step.

We moved the replica into the block. An NMOS follower from VBG sets the target level on a low-impedance node, the PMOS replica diode hangs from it, and a 2 kohm rppd carries the replica current. The residual is now 0.4 to 2.8 % at 50 ns, at the cost of a weaker tracking (outputs 0.50 to 0.58 V). The bias block now delivers VBG as a level plus an NMOS replica VGS, with no DC load.

Figures are from the buffer bench (`signoff sim signoff/mixer.toml buffer`) and ad-hoc runs of the buffer schematic.
