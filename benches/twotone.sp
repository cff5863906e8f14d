MetroLinear mixer two-tone intercept, tones at 2.400 and 2.425 GHz, -15 dBm each

.include ../ip/mixer.spice

.param pin_dbm=-15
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
* Available power pin_dbm per tone from 100 ohm differential, riding on the VCM pin.
VRFP1 rfp_src rfp_mid sin(0 {vrf} 2.4G)
VRFP2 rfp_mid vcm sin(0 {vrf} 2.425G)
VRFN1 rfn_src rfn_mid sin(0 {-vrf} 2.4G)
VRFN2 rfn_mid vcm sin(0 {-vrf} 2.425G)
RRFP rfp_src rfp 50
RRFN rfn_src rfn 50

* BENCH COPY OF THE TOP
* mlm_mixer with 0 V sources between the transconductor and the multiplier. Inside the drawn
* blocks the devices are renumbered after extraction, but IA and IB are nets of the top, so
* these sources read the current that the multiplier's A and B ports pass: the quad's, the
* follower's and that of the port's own capacitance.
.subckt mlm_mixer_probed VDD VSS RFP RFN LOP LON IFP IFN VCM VLO
XGM RFP RFN IA IB VCM VPG VDD VSS mlm_transconductor
VQA QA IA 0
VQB QB IB 0
XCORE QA QB LOP LON OUTP OUTN VFOL VBP VLO VDD VSS mlm_multiplier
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
.ends mlm_mixer_probed

* DUT
XDUT vdd 0 rfp rfn lop lon ifp ifn vcm vlo mlm_mixer_probed

* IF LOAD
RLP ifp 0 5k
CLP ifp 0 1p
RLN ifn 0 5k
CLN ifn 0 1p

* MN SATURATION PROBES
* The drawn MN is renumbered after extraction, so its saturation voltage is read from a
* one-finger copy on each RF pin. Its 4 fF of gate is about 1 % of the pin's capacitance.
XMNSP mnsp_d rfp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XMNSN mnsn_d rfn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
VMNSP mnsp_d 0 dc 0.35
VMNSN mnsn_d 0 dc 0.35

.save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.xgm.sp) v(xdut.xgm.sn) v(xdut.ia) v(xdut.ib)
.save i(v.xdut.vqa) i(v.xdut.vqb)
.save @n.xmnsp.nsg13_lv_nmos[vdss] @n.xmnsn.nsg13_lv_nmos[vdss]

.control
set wr_singlescale
set wr_vecnames
tran 5p 95n 0 5p
wrdata twotone.txt v(ifp) v(ifn) v(rfp) v(rfn)

* HEADROOM
* MP+ drains into IB and MP- into IA, each from its own degenerated source.
let mpp_vsd = v(xdut.xgm.sp) - v(xdut.ib)
let mpn_vsd = v(xdut.xgm.sn) - v(xdut.ia)
meas tran mpp_vsd_min min mpp_vsd from=55n to=95n
meas tran mpn_vsd_min min mpn_vsd from=55n to=95n
let mp_vsd_min = (mpp_vsd_min lt mpn_vsd_min) ? mpp_vsd_min : mpn_vsd_min
let mp_vsd_min_mv = 1e3 * mp_vsd_min
print mp_vsd_min_mv

* PORT CURRENT
* The ports pass the quad's, the follower's and the port capacitance's current, so the troughs
* follow node A's fall at the LO crossover as much as the switches' own current.
meas tran qa_min min i(v.xdut.vqa) from=55n to=95n
meas tran qa_mean avg i(v.xdut.vqa) from=55n to=95n
meas tran qb_min min i(v.xdut.vqb) from=55n to=95n
meas tran qb_mean avg i(v.xdut.vqb) from=55n to=95n
let qa_ratio = qa_min / qa_mean
let qb_ratio = qb_min / qb_mean
let port_min_ratio = (qa_ratio lt qb_ratio) ? qa_ratio : qb_ratio
print port_min_ratio

* MN+ drains into IA and MN- into IB.
let mnp_margin = v(xdut.ia) - @n.xmnsp.nsg13_lv_nmos[vdss]
let mnn_margin = v(xdut.ib) - @n.xmnsn.nsg13_lv_nmos[vdss]
wrdata headroom.txt mpp_vsd mpn_vsd mnp_margin mnn_margin
.endc

.end
