MetroLinear mixer two-tone intercept with and without the MP branches, tones at 2.400 and 2.425 GHz, -15 dBm each

.include ../ip/mixer.spice

.param pin_dbm=-15
.param vrf={sqrt(8*100*1e-3*10**(pin_dbm/10))/2}

* SUPPLY
VDD vdd 0 {vdd}

* BENCH COPY OF THE TOP
* mlm_mixer with the transconductor's VPG port on VDD. MP is then held off with its gate
* capacitance still on the pins, on the schematic and on the extracted block alike, and the
* bias still drives its VPG net.
.subckt mlm_mixer_branch_off VDD VSS RFP RFN LOP LON IFP IFN VCM VLO
XGM RFP RFN IA IB VCM VDD VDD VSS mlm_transconductor
XCORE IA IB LOP LON OUTP OUTN VFOL VBP VLO VDD VSS mlm_multiplier
XBUF OUTP OUTN IFP IFN VBG VBN VDD VSS mlm_if_buffer
XBIAS VDD VSS VCM VPG VLO VFOL VBP VBG VBN mlm_bias
XWCM VCM VSS cparasitic c=30f
XWLO VLO VSS cparasitic c=30f
XWPG VPG VSS cparasitic c=15f
XWBP VBP VSS cparasitic c=15f
XWFL VFOL VSS cparasitic c=15f
XWBG VBG VSS cparasitic c=15f
XWBN VBN VSS cparasitic c=15f
XWOP OUTP VSS cparasitic c=20f
XWON OUTN VSS cparasitic c=20f
.ends mlm_mixer_branch_off

* WITH THE BRANCH

* LO
* 0 dBm differential from 100 ohm, AC-coupled as in the two-tone bench.
VLOP lop_src 0 sin(0 0.4472 2.3G)
VLON lon_src 0 sin(0 -0.4472 2.3G)
CLOP lop_src lop_coupled 20p
CLON lon_src lon_coupled 20p
RLOP lop_coupled lop 50
RLON lon_coupled lon 50

* RF
* Available power pin_dbm per tone from 100 ohm differential, riding on the VCM pin.
VRFP1 rfp_src rfp_mid sin(0 {vrf} 2.4G)
VRFP2 rfp_mid vcm sin(0 {vrf} 2.425G)
VRFN1 rfn_src rfn_mid sin(0 {-vrf} 2.4G)
VRFN2 rfn_mid vcm sin(0 {-vrf} 2.425G)
RRFP rfp_src rfp 50
RRFN rfn_src rfn 50

* DUT
XDUT vdd 0 rfp rfn lop lon ifp ifn vcm vlo mlm_mixer

* IF LOAD
RLP ifp 0 5k
CLP ifp 0 1p
RLN ifn 0 5k
CLN ifn 0 1p

* WITH MP OFF

* LO
VLOP_OFF lop_src_off 0 sin(0 0.4472 2.3G)
VLON_OFF lon_src_off 0 sin(0 -0.4472 2.3G)
CLOP_OFF lop_src_off lop_coupled_off 20p
CLON_OFF lon_src_off lon_coupled_off 20p
RLOP_OFF lop_coupled_off lop_off 50
RLON_OFF lon_coupled_off lon_off 50

* RF
VRFP1_OFF rfp_src_off rfp_mid_off sin(0 {vrf} 2.4G)
VRFP2_OFF rfp_mid_off vcm_off sin(0 {vrf} 2.425G)
VRFN1_OFF rfn_src_off rfn_mid_off sin(0 {-vrf} 2.4G)
VRFN2_OFF rfn_mid_off vcm_off sin(0 {-vrf} 2.425G)
RRFP_OFF rfp_src_off rfp_off 50
RRFN_OFF rfn_src_off rfn_off 50

* DUT
XOFF vdd 0 rfp_off rfn_off lop_off lon_off ifp_off ifn_off vcm_off vlo_off mlm_mixer_branch_off

* IF LOAD
RLP_OFF ifp_off 0 5k
CLP_OFF ifp_off 0 1p
RLN_OFF ifn_off 0 5k
CLN_OFF ifn_off 0 1p

.save v(ifp) v(ifn) v(ifp_off) v(ifn_off)

.control
set wr_singlescale
set wr_vecnames
tran 5p 95n 0 5p
wrdata branch.txt v(ifp) v(ifn) v(ifp_off) v(ifn_off)
.endc

.end
