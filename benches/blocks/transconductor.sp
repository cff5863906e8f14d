MetroLinear transconductor testbench, transconductance at 2.4 GHz

* SUPPLY
VDD vdd 0 {vdd}

* BIAS
* Kit-device stand-ins for mlm_bias, fed from the supply through rppd resistors.
* VCM is MN at 1/24, so MN carries about 2.2 mA at tt.
XRCM vdd vcm 0 rppd w=1u l=16u b=0 ; about 0.1 mA into the replica at tt
XMNR vcm vcm 0 0 sg13_lv_nmos w=2u l=0.2u ng=1 ; one MN finger
XCCM vcm 0 cap_cmim w=58u l=58u ; 5 pF, a low impedance for the MP current, as in the bias block

* VPG hangs a copy of R plus MP from VCM at 1/8, as in the bias block.
XRPG vcm spg 0 rppd w=1u l=64u b=0 ; 8 R
XMPG vpg vpg spg vdd sg13_lv_pmos w=12u l=0.13u ng=6 ; MP at 1/8
XMPGS vpg vcm 0 0 sg13_lv_nmos w=0.15u l=3u ng=1 ; 1.4 uA at tt, so MP carries about 11 uA
XCPG vpg 0 cap_cmim w=36u l=36u ; 2 pF, an RF ground for the MP gates

* VBP sets the PMOS sources of the next stage at 1/24.
XMBR vbp vbp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; XLPA at 1/24
XRBP vbp 0 0 rppd w=1u l=76u b=0 ; 26 uA at tt, so each source carries 0.68 mA
XCBP vbp vdd cap_cmim w=36u l=36u ; 2 pF

* VLO is a quad switch at 1/32 standing on the node A level.
XRLO vdd vlo 0 rppd w=1u l=20u b=0 ; 44 uA at tt
XMLR vlo vlo alevel 0 sg13_lv_nmos w=2u l=0.2u ng=1 ; XLSA at 1/32
XRAL alevel 0 0 rppd w=1u l=33u b=0 ; 0.38 V, puts node A near 0.35 V at tt
XCLO vlo 0 cap_cmim w=36u l=36u ; 2 pF

* RF SOURCE
* 100 ohm differential, riding on VCM.
VRFP rfp_src vcm dc 0 ac 0.5
VRFN rfn_src vcm dc 0 ac 0.5 180
RRFP rfp_src rfp 50
RRFN rfn_src rfn 50

* DUT
XDUT rfp rfn ia ib vcm vpg vdd 0 mlm_transconductor

* NEXT STAGE
* Each side stands in for the multiplier at LO balance: a PMOS source as XMSA, and the two
* quad switches of that side as one common-gate NMOS into a load that drops as R0 does.
* The 0 V sources only sense the drain currents.
VSA ia na 0
XLPA na vbp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 ; as XMSA
XLSA oa vlo na 0 sg13_lv_nmos w=64u l=0.2u ng=32 ; XM1 and XM2 side by side
XLRA vdd oa 0 rppd w=2u l=1.88u b=0 ; as R0, which carries half of each side

VSB ib nb 0
XLPB nb vbp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XLSB ob vlo nb 0 sg13_lv_nmos w=64u l=0.2u ng=32
XLRB vdd ob 0 rppd w=2u l=1.88u b=0

.control
set num_threads=1

* OPERATING POINT
op
let vcm_v = v(vcm)
let vpg_v = v(vpg)
let node_a_v = v(ia)
let node_b_v = v(ib)
let drain_a_ma = -1e3 * i(VSA)
let drain_b_ma = -1e3 * i(VSB)
let out_a_v = v(oa)
print vcm_v vpg_v node_a_v node_b_v drain_a_ma drain_b_ma out_a_v

* TRANSCONDUCTANCE
ac lin 1 2.4e9 2.4e9
let gm = (i(VSA) - i(VSB)) / (v(rfp) - v(rfn))
let gm_ms = 1e3 * mag(gm)
let gm_source_ms = 1e3 * mag((i(VSA) - i(VSB)) / (v(rfp_src) - v(rfn_src)))
let gm_phase_deg = 180 / pi * cph(gm)
print gm_ms gm_source_ms gm_phase_deg
.endc

.end
