.subckt mlm_bias VDD VSS VCM VPG VLO VFOL VBP VBG VBN

* BETA MULTIPLIER
XMP1 ncas pgm VDD VDD sg13_lv_pmos w=40u l=2u ng=8    ; long L for output resistance, wide to keep VSG low at 1.08 V
XMP2 pgm pgm VDD VDD sg13_lv_pmos w=40u l=2u ng=8     ; I_GM diode, PMOS side, 5 um fingers
XRX ncas ngm VSS rppd w=1u l=24u b=0                  ; I_GM x RX scales with the overdrive, so ncas can bias NMOS cascodes
XM1 ngm ngm VSS VSS sg13_lv_nmos w=20u l=2u ng=8      ; I_GM diode, NMOS side, 2.5 um fingers
XM2C pgm ncas m2d VSS sg13_lv_nmos w=80u l=0.5u ng=32   ; short and wide for a low VGS, which leaves XM2 its drain voltage
XM2 m2d ngm m2s VSS sg13_lv_nmos w=80u l=2u ng=32     ; K = 4
XRS m2s VSS VSS rppd w=1u l=8.5u b=0                  ; I_GM about 34 uA at tt

* The NMOS here has a low output resistance even at L = 2 um, and the loop
* gain at the working point multiplies it about three times. XM2C holds the
* drain of XM2 near I_GM x RX so that I_GM moves less than 4 % over the supply range.

* START-UP
XMS1 pgm kick ncas VSS sg13_lv_nmos w=1u l=0.5u ng=1  ; pulls pgm into ncas while the loop is off
XMS2 kick ngm VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1   ; must beat XMS3 at the lowest working ngm (0.33 V)
XMS3 kick VSS VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1  ; weak pull-up, below 1 uA at every corner

* QUAD REFERENCE
XMPA stack pgm VDD VDD sg13_lv_pmos w=10u l=2u ng=2   ; I_GM / 4 into the diode stack
XMDA stack stack mid VSS sg13_lv_nmos w=10u l=1u ng=2  ; lifts stack one VGS above mid for the follower
XMDB mid mid VSS VSS sg13_lv_nmos w=20u l=1u ng=4     ; low density, so its VGS falls with temperature
XMF pq stack follow VSS sg13_lv_nmos w=20u l=1u ng=4  ; twice XMDA, so follow sits near mid
XRF follow VSS VSS rppd w=1u l=38u b=0                ; falling share of I_Q, about 24 uA at tt
XMGC pq ncas ncopy VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 ; cascode, as XM2C
XMG ncopy ngm VSS VSS sg13_lv_nmos w=2.5u l=2u ng=1   ; I_GM / 8, the rising share that flattens I_Q x R over temperature
XMPQ pq pq VDD VDD sg13_lv_pmos w=40u l=2u ng=8       ; I_Q diode, PMOS side, wide for headroom of XMF
XMPN nq pq VDD VDD sg13_lv_pmos w=40u l=2u ng=8       ; copies I_Q into XMNQ
XMNQ nq nq VSS VSS sg13_lv_nmos w=10u l=2u ng=4       ; I_Q diode, NMOS side

* The quad reference is open loop and follows I_GM, so it has no zero state of its own.

* RF COMMON MODE
* MN at 1/4, as six one-finger devices so that their threshold and length draws average.
* A feed of this size hung on pgm would slow the reference loop's start-up, so the replica
* has its own PMOS line, set by small copies of I_Q and I_GM through an NMOS turnaround.
* The feed keeps the one-finger replica's mix of I_Q and I_GM, and the lift return below
* sets where MN's current is centred.
XMCQ ncm pq VDD VDD sg13_lv_pmos w=65u l=2u ng=13 ; 13/8 I_Q
XMCG ncm pgm VDD VDD sg13_lv_pmos w=20u l=2u ng=4 ; I_GM / 2, the only load this line puts on the loop
XMCN ncx ncm VSS VSS sg13_lv_nmos w=10u l=4u ng=4 ; turnaround diode, long for matching
XMCNC ncm ncm ncx VSS sg13_lv_nmos w=40u l=1u ng=8 ; self-cascode, so the copy does not follow the pcm level and the supply
XMCK nck ncm VSS VSS sg13_lv_nmos w=10u l=4u ng=4
XMCKC pcm ncm nck VSS sg13_lv_nmos w=40u l=1u ng=8
XMCD pcm pcm VDD VDD sg13_lv_pmos w=45u l=2u ng=9 ; feed line diode, 5 um fingers like pq and pgm
XMCM VCM pcm VDD VDD sg13_lv_pmos w=435u l=2u ng=87 ; 0.61 mA at tt
XCPCM pcm VDD cap_cmim w=26u l=26u ; 1 pF, as on the other mirror lines
XMNR VCM VCM VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ; MN's finger, since VT moves with finger width and length
XMNR2 VCM VCM VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMNR3 VCM VCM VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMNR4 VCM VCM VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMNR5 VCM VCM VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMNR6 VCM VCM VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCCM1 VCM VSS cap_cmim w=58u l=58u ; 20 pF in all, a low impedance for the rectified MP current at 25 MHz
XCCM2 VCM VSS cap_cmim w=58u l=58u
XCCM3 VCM VSS cap_cmim w=58u l=58u
XCCM4 VCM VSS cap_cmim w=58u l=58u

* OUTPUT SOURCE GATE
* The output sources take MN's current less the load current, so their mix of I_GM and
* I_Q follows MN's feed with the flat-drop share of I_Q left to the loads.
XMBC VBP ncas nbp VSS sg13_lv_nmos w=7.5u l=0.5u ng=3 ; cascode, as XM2C
XMBS nbp ngm VSS VSS sg13_lv_nmos w=7.5u l=2u ng=3 ; 0.375 I_GM
XMBQ VBP nq VSS VSS sg13_lv_nmos w=5u l=2u ng=2 ; 0.5 I_Q
XMBR VBP VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=3 ; three output source fingers, so the sources carry 30 times
XCBP VBP VDD cap_cmim w=36u l=36u ; 2 pF, holds VBP against the output swing on the source drains

* WEAK INVERSION PMOS GATE
* A copy of the R plus MP branch hangs from VCM, so MP carries a mirrored
* current rather than one set exponentially by an absolute voltage.
XRPG VCM SPG VSS rppd w=1u l=160u b=0 ; 8 R
XRLG VDD SPG VSS rppd w=0.5u l=120u b=0 ; 8 times the branch lift resistor, so SPG is lifted as SP is
XMPG VPG VPG SPG VDD sg13_lv_pmos w=12u l=0.13u ng=3 ; MP at 1/8, 4 um fingers
XMPGC VPG ncas npg VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XMPGS npg ngm VSS VSS sg13_lv_nmos w=0.75u l=2u ng=1 ; I_GM / 27, so MP carries 9.3 uA at tt
XCPG VPG VSS cap_cmim w=36u l=36u ; 2 pF, an RF ground for the MP gates

* LIFT RETURN
* The branch lift currents enter VCM through the termination. A copy of them, set by a
* resistor from the supply into a diode, is sunk from VCM, so the MN replica keeps its own
* current over the supply range. The diode sits well below SP, so the copy gets the
* lift's supply slope from a lower resistance, and XMLQ takes the excess back out as I_Q.
XRLS VDD NLS VSS rppd w=1u l=14u b=0 ; 3.7 kohm, the two branches and the VPG replica in one
XMLD NLS NLS VSS VSS sg13_lv_nmos w=20u l=2u ng=8 ; long and wide, so the copy matches to about 1 uA
XMLK VCM NLS VSS VSS sg13_lv_nmos w=20u l=2u ng=8
XMLQ NLS nq VSS VSS sg13_lv_nmos w=10u l=2u ng=4 ; I_Q, as XMNQ

* LO AND FOLLOWER GATES
* Both replicas stand on one resistor that copies the level of A and B at LO
* crossover, so VLO and VFOL are that level plus a switch or follower VGS. The
* level is held just above MN's saturation voltage, and its small I_GM share
* follows MN's current over the corners.
XRA ALEVEL VSS VSS rppd w=1u l=17u b=0 ; 4.5 kohm, 0.31 V at 69 uA
XMLR VLO VLO ALEVEL VSS sg13_lv_nmos w=8u l=0.2u ng=2 ; switch at 1/16, 4 um fingers
XMLSQ VLO pq VDD VDD sg13_lv_pmos w=65u l=2u ng=13 ; 1.6 I_Q
XMLSG VLO pgm VDD VDD sg13_lv_pmos w=20u l=2u ng=4 ; 0.5 I_GM
XMFR VFOL VFOL ALEVEL VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; follower at 1/4
XMFS VFOL pq VDD VDD sg13_lv_pmos w=10u l=2u ng=2 ; I_Q / 4
XCLO VLO VSS cap_cmim w=36u l=36u ; 2 pF, takes the LO return current of any pair imbalance
XCFL VFOL VSS cap_cmim w=26u l=26u

* IF BUFFER BIAS
XMNS VBN pq VDD VDD sg13_lv_pmos w=36u l=2u ng=8 ; 0.9 I_Q, 25 uA
XMND VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ; the buffer source mirror copies this diode
XMBGS VBG pq VDD VDD sg13_lv_pmos w=36u l=2u ng=8 ; 0.9 I_Q, 25 uA
XMGD VBG VBG VLEVEL VSS sg13_lv_nmos w=40u l=1u ng=8 ; half the buffer level shifter, same density
XRLV VLEVEL VSS VSS rppd w=1u l=72u b=0 ; 18.8 kohm, 0.47 V puts the IF pins near 0.54 V

* FILTER
XCPGM pgm VDD cap_cmim w=26u l=26u                     ; 1 pF per mirror line, start-up still settles in 1.1 us
XCNGM ngm VSS cap_cmim w=26u l=26u
XCPQ pq VDD cap_cmim w=26u l=26u
XCNQ nq VSS cap_cmim w=26u l=26u

.ends mlm_bias
