# Filter capacitors clipped by the MIM generator

With XCOP and XCON set to 36 um squares, `make -B layout` printed "Capacitor width must be <= 30.0" and "Capacitor length must be <= 30.0" for each, and the GDS held 30 um plates.

Cause: Magic's cap_cmim generator carries its own wmax and lmax of 30 um. The kit's KLayout PCell takes a cmim of up to 8 pF, and the kit's DRC deck has no limit on the plate size.

Fix: layout/multiplier.tcl passes wmax and lmax equal to the drawn size. The extracted netlist then holds two cap_cmim of w = l = 36 um, and `signoff run -j 2 signoff/multiplier.toml` on commit ea04659 passed DRC and LVS. The clipped draw was not taken through LVS.
