MetroLinear mixer conversion gain and supply power, one tone at -30 dBm

.include ../ip/mixer.spice

.param pin_dbm=-30
.param vrf={sqrt(8*100*1e-3*10**(pin_dbm/10))/2}

* SUPPLY
VDD vdd 0 {vdd}

* LO
* 0 dBm differential from 100 ohm, AC-coupled, so the pins take their DC level from the
* termination's tap on VLO. 20 pF is 3.5 ohm at 2.3 GHz and settles with a 2.2 ns time constant.
VLOP lop_src 0 sin(0 0.4472 2.3G)
VLON lon_src 0 sin(0 -0.4472 2.3G)
CLOP lop_src lop_coupled 20p
CLON lon_src lon_coupled 20p
RLOP lop_coupled lop 50
RLON lon_coupled lon 50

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

.save v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) i(VDD) v(vlo)

.control
set wr_singlescale
set wr_vecnames
tran 5p 95n 0 5p
meas tran idd_avg avg i(VDD) from=55n to=95n
meas tran vdd_avg avg v(vdd) from=55n to=95n
let supply_mw = -1e3*vdd_avg*idd_avg
print supply_mw

* VLO UNDER THE LO
* The record starts from the operating point, where the LO is at rest.
let vlo_rest = v(vlo)[0]
meas tran vlo_mean avg v(vlo) from=55n to=95n
meas tran vlo_ripple pp v(vlo) from=55n to=95n
let vlo_shift_mv = 1e3 * (vlo_mean - vlo_rest)
let vlo_ripple_mv = 1e3 * vlo_ripple
print vlo_shift_mv vlo_ripple_mv

wrdata mixing.txt v(ifp) v(ifn) v(rfp) v(rfn)
.endc

.end
