MetroLinear mixer IF output offset, LO running without RF

.include ../ip/mixer.spice

* SUPPLY
VDD vdd 0 {vdd}

* LO
VLOP lop_src vlo sin(0 0.4472 2.3G)
VLON lon_src vlo sin(0 -0.4472 2.3G)
RLOP lop_src lop 50
RLON lon_src lon 50

* RF SOURCE AT REST
RRFP vcm rfp 50
RRFN vcm rfn 50

* DUT
XDUT vdd 0 rfp rfn lop lon ifp ifn vcm vlo mlm_mixer

* IF LOAD
RLP ifp 0 5k
CLP ifp 0 1p
RLN ifn 0 5k
CLN ifn 0 1p

.save v(ifp) v(ifn)

.control
tran 5p 75n 0 5p
let ifd = v(ifp) - v(ifn)
let ifc = (v(ifp) + v(ifn)) / 2
meas tran offset_v avg ifd from=55n to=75n
meas tran cm_first avg ifc from=55n to=65n
meas tran cm_last avg ifc from=65n to=75n
let offset_mv = 1e3 * offset_v
let if_cm_drift_mv = 1e3 * (cm_last - cm_first)
print offset_mv if_cm_drift_mv
.endc

.end
