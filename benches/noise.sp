MetroLinear mixer double-sideband noise figure, estimated from .noise with the LO held at balance

.include ../ip/mixer.spice

.param pin_dbm=-30
.param vrf={sqrt(8*100*1e-3*10**(pin_dbm/10))/2}

* SUPPLY
VDD vdd 0 {vdd}

* LO
* Its DC value is zero, so the operating point of the noise and AC runs has the switches at balance.
VLOP lop_src vlo sin(0 0.4472 2.3G)
VLON lon_src vlo sin(0 -0.4472 2.3G)
RLOP lop_src lop 50
RLON lon_src lon 50

* RF
* The AC values make a 1 V open-circuit differential source.
VRFP rfp_src vcm sin(0 {vrf} 2.4G) ac 0.5
VRFN rfn_src vcm sin(0 {-vrf} 2.4G) ac 0.5 180
RRFP rfp_src rfp 50
RRFN rfn_src rfn 50

* DUT
XDUT vdd 0 rfp rfn lop lon ifp ifn vcm vlo mlm_mixer

* IF LOAD
RLP ifp 0 5k
CLP ifp 0 1p
RLN ifn 0 5k
CLN ifn 0 1p

.control
set wr_singlescale
set wr_vecnames

* TRANSCONDUCTOR AND NODES A, B
* Each analysis opens a new plot, so the figures are carried across in variables.
noise v(xdut.ia,xdut.ib) VRFP lin 1 2.4G 2.4G
let figure = onoise_spectrum^2
set s_ab = "$&figure"
ac lin 1 2.4G 2.4G
let figure = mag(v(xdut.ia) - v(xdut.ib))
set h_ab = "$&figure"

* IF OUTPUT AT BALANCE
noise v(ifp,ifn) VRFP lin 1 100meg 100meg
let figure = onoise_spectrum^2
set s_out_bal = "$&figure"
let s_in_tc = $s_ab / $h_ab^2
let s_out_bal = $s_out_bal
let h_ab = $h_ab
wrdata noise_psd.txt s_in_tc s_out_bal h_ab

* CONVERSION GAIN FROM THE SOURCE
save v(ifp) v(ifn) v(rfp_src) v(rfn_src)
tran 5p 95n 0 5p
wrdata noise.txt v(ifp) v(ifn) v(rfp_src) v(rfn_src)
.endc

.end
