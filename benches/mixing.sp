MetroLinear mixer conversion gain and supply power, one tone at -30 dBm

.include ../ip/mixer.spice

.param pin_dbm=-30
.param vrf={sqrt(8*100*1e-3*10**(pin_dbm/10))/2}

* SUPPLY
VDD vdd 0 {vdd}

* LO
* 0 dBm differential from 100 ohm, riding on the VLO pin.
VLOP lop_src vlo sin(0 0.4472 2.3G)
VLON lon_src vlo sin(0 -0.4472 2.3G)
RLOP lop_src lop 50
RLON lon_src lon 50

* RF
* Available power pin_dbm from 100 ohm differential, riding on the VCM pin.
VRFP rfp_src vcm sin(0 {vrf} 2.4G)
VRFN rfn_src vcm sin(0 {-vrf} 2.4G)
RRFP rfp_src rfp 50
RRFN rfn_src rfn 50

* DUT
XDUT vdd 0 rfp rfn lop lon ifp ifn vcm vlo mlm_mixer

* IF LOAD
RLP ifp 0 5k
CLP ifp 0 1p
RLN ifn 0 5k
CLN ifn 0 1p

.save v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) i(VDD)

.control
set wr_singlescale
set wr_vecnames
tran 5p 95n 0 5p
meas tran idd_avg avg i(VDD) from=55n to=95n
meas tran vdd_avg avg v(vdd) from=55n to=95n
let supply_mw = -1e3*vdd_avg*idd_avg
print supply_mw
wrdata mixing.txt v(ifp) v(ifn) v(rfp) v(rfn)
.endc

.end
