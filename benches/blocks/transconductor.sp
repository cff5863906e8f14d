MetroLinear transconductor testbench, transconductance at 2.4 GHz and third-order terms of MN and the branch

* The bench holds two copies of the same fixture. The first drives the transconductor as it is,
* and the second has MP's gates on the supply, so that MN's own terms can be read beside the
* whole's. Each fixture stands in for mlm_bias and the multiplier with kit devices only.
.subckt gm_fixture vdd rfp_src rfn_src vcm vpg ia ib na nb
* BIAS
* VCM is MN at 1/24, so MN carries about 2 mA at tt. Its resistor feed spreads MN's current
* more than the bias block does (1.2 to 3.0 mA over the corners, against 1.6 to 2.6 mA in the
* mixer), so the slow_cold figure here is low.
XRCM vdd vcm 0 rppd w=1u l=21.5u b=0 ; about 0.1 mA into the replica at tt
XMNR vcm vcm 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 ; one MN finger
XCCM vcm 0 cap_cmim w=58u l=58u ; 5 pF, a quarter of the bias block's 20 pF on VCM

* The lift currents return through the termination, so a copy of them is sunk from VCM.
XRLS vdd nls 0 rppd w=1u l=19u b=0 ; the lift returned at SP's higher level, so MN carries 2.0 mA at tt as before
XMLD nls nls 0 0 sg13_lv_nmos w=1.66u l=0.13u ng=1
XMLK vcm nls 0 0 sg13_lv_nmos w=1.66u l=0.13u ng=1

* VPG hangs a lifted copy of R plus MP from VCM at 1/8, as in the bias block.
XRPG vcm spg 0 rppd w=1u l=160u b=0 ; 8 R
XRLG vdd spg 0 rppd w=0.5u l=120u b=0 ; 8 times the lift resistor
XMPG vpg vpg spg vdd sg13_lv_pmos w=12u l=0.13u ng=3 ; MP at 1/8
XMPGS vpg vcm 0 0 sg13_lv_nmos w=0.15u l=3u ng=1 ; about 1.2 uA, so MP carries about 9 uA at tt
XCPG vpg 0 cap_cmim w=36u l=36u ; 2 pF, an RF ground for the MP gates

* VBP sets the output sources at 1/30.
XMBR vbp vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3 ; three output source fingers
XRBP vbp 0 0 rppd w=1u l=101u b=0 ; 27 uA at tt, so each source carries 0.8 mA
XCBP vbp vdd cap_cmim w=36u l=36u ; 2 pF

* VLO is a quad switch at 1/16 standing on the node A level.
XRLO vdd vlo 0 rppd w=1u l=25u b=0 ; 62 uA at tt
XMLR vlo vlo alevel 0 sg13_lv_nmos w=8u l=0.2u ng=2 ; switch at 1/16
XRAL alevel 0 0 rppd w=1u l=19u b=0 ; 0.31 V, puts VLO near 0.79 V and node A near 0.32 V at tt
XCLO vlo 0 cap_cmim w=36u l=36u ; 2 pF

* RF SOURCE
* 100 ohm differential, riding on VCM.
RRFP rfp_src rfp 50
RRFN rfn_src rfn 50

* DUT
XDUT rfp rfn ia ib vcm vpg vdd 0 mlm_transconductor

* MN PROBES
* The drawn MN is renumbered after extraction, so its overdrive is read from one finger on each
* RF pin whose drain shares that side's node. Their currents are not sensed.
XMNPR na rfp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XMNPRN nb rfn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

* NEXT STAGE
* Each side stands in for the multiplier at LO balance: its two quad switches as common-gate
* NMOS into one output, which carries a load resistor and an output source as OUTP does.
XLSA1 oa vlo na 0 sg13_lv_nmos w=128u l=0.2u ng=32 ; as XM1
XLSA2 oa vlo na 0 sg13_lv_nmos w=128u l=0.2u ng=32 ; as XM2
XLRA vdd oa 0 rppd w=2u l=1.67u b=0 ; as R0
XLPA oa vbp vdd vdd sg13_lv_pmos w=900u l=0.5u ng=90 ; as XMOP
XLCA oa 0 cap_cmim w=36u l=36u ; as XCOP

XLSB1 ob vlo nb 0 sg13_lv_nmos w=128u l=0.2u ng=32
XLSB2 ob vlo nb 0 sg13_lv_nmos w=128u l=0.2u ng=32
XLRB vdd ob 0 rppd w=2u l=1.67u b=0
XLPB ob vbp vdd vdd sg13_lv_pmos w=900u l=0.5u ng=90
XLCB ob 0 cap_cmim w=36u l=36u
.ends gm_fixture

* SUPPLY
VDD vdd 0 {vdd}

* TRANSCONDUCTOR AS DRAWN
* The 0 V sources only sense the drain currents. RFN's source half follows RFP's in antiphase,
* so one source sweeps or drives the differential input.
VRFP rfp_src vcm dc 0 ac 0.5
ERFN rfn_src vcm rfp_src vcm -1
VSA ia na 0
VSB ib nb 0
XFIX vdd rfp_src rfn_src vcm vpg ia ib na nb gm_fixture

* MP OFF
* The same fixture with MP's gates on the supply. VCMOFF offsets both source halves together,
* which moves MN's gate level for the search of its third-order null.
VCMOFF cm_off vcm_off dc 0
VRFPOFF rfp_off cm_off dc 0
ERFNOFF rfn_off cm_off rfp_off cm_off -1
VSAOFF ia_off na_off 0
VSBOFF ib_off nb_off 0
XOFF vdd rfp_off rfn_off vcm_off vdd ia_off ib_off na_off nb_off gm_fixture

.save v(vcm) v(vpg) v(xfix.vlo) v(ia) v(ib) v(xfix.rfp) v(xfix.rfn) v(rfp_src) v(rfn_src) v(xfix.oa) v(xfix.xdut.sp)
.save i(VSA) i(VSB) i(VSAOFF) i(VSBOFF) v(cm_off) v(vcm_off)
.save @n.xfix.xmnpr.nsg13_lv_nmos[vgs] @n.xfix.xmnpr.nsg13_lv_nmos[vth]
.save @n.xoff.xmnpr.nsg13_lv_nmos[vgs] @n.xoff.xmnpr.nsg13_lv_nmos[vth]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let vcm_v = v(vcm)
let vpg_v = v(vpg)
let vlo_v = v(xfix.vlo)
let node_a_v = v(ia)
let node_b_v = v(ib)
let drain_a_ma = -1e3 * i(VSA)
let drain_b_ma = -1e3 * i(VSB)
let out_a_v = v(xfix.oa)
let sp_v = v(xfix.xdut.sp)
let mn_overdrive_v = @n.xfix.xmnpr.nsg13_lv_nmos[vgs] - @n.xfix.xmnpr.nsg13_lv_nmos[vth]
print vcm_v vpg_v vlo_v node_a_v node_b_v drain_a_ma drain_b_ma out_a_v sp_v mn_overdrive_v

* TRANSCONDUCTANCE
ac lin 1 2.4e9 2.4e9
let gm = (i(VSA) - i(VSB)) / (v(xfix.rfp) - v(xfix.rfn))
let gm_ms = 1e3 * mag(gm)
let gm_source_ms = 1e3 * mag((i(VSA) - i(VSB)) / (v(rfp_src) - v(rfn_src)))
let gm_phase_deg = 180 / pi * cph(gm)
print gm_ms gm_source_ms gm_phase_deg

* THIRD-ORDER TERMS
* Both sweeps go over +-0.2 V of open-circuit differential voltage. The currents are those that
* the transconductor sinks from A less from B, and the post script fits them.
dc VRFP -0.1 0.1 0.002
let whole = i(VSB) - i(VSA)
wrdata transconductor_whole.txt whole
dc VRFPOFF -0.1 0.1 0.002 VCMOFF -0.16 0.1 0.01
let main_only = i(VSBOFF) - i(VSAOFF)
let offset = v(cm_off) - v(vcm_off)
let overdrive = @n.xoff.xmnpr.nsg13_lv_nmos[vgs] - @n.xoff.xmnpr.nsg13_lv_nmos[vth]
wrdata transconductor_main.txt main_only offset overdrive
.endc

.end
