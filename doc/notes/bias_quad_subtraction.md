# Subtraction quad reference collapsed at slow_cold

The first quad reference fed a multiple of I_GM into a diode with a resistor across it and took the resistor current as the difference of two mirrored currents. At slow_cold I_GM is lowest while the diode voltage is highest, so the resistor took nearly all of the feed and the diode current fell to zero. Where it stayed on, the diode current changed eight times or more over the corners, and its own VGS shift spoiled the falling share.

We replaced it with a follower. XMF copies the VGS of the low-density diode XMDB from a diode stack onto XRF, so the falling share is a voltage over a resistor with no subtraction. I_Q x R now spreads 1.12 times over the three corners and five crossings.

Figures are from ngspice runs of the bias block schematic (the reference benches and DC sweeps run outside the repository).
