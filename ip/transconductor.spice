.subckt mlm_transconductor RFP RFN IA IB VCM VPG VDD VSS

* TERMINATION
XRTP RFP VCM VSS rppd w=8u l=1.27u b=0 ; 50 ohm, matches the source half and halves the pin swing
XRTN RFN VCM VSS rppd w=8u l=1.27u b=0

* MAIN PAIR
* L = 0.13 um puts VCM near 0.6 V at a low saturation voltage, which node A needs over the LO cycle.
XMNP IA RFP VSS VSS sg13_lv_nmos w=96u l=0.13u ng=24 ; 1.82 mA at tt, 19 mS with MP, 4 um fingers like the VCM replica
XMNN IB RFN VSS VSS sg13_lv_nmos w=96u l=0.13u ng=24

* DERIVATIVE SUPERPOSITION BRANCHES
* The drains cross over: MP on the RFP side sources into IB while MN on the
* RFP side sinks from IA, so their first-order currents add in IA - IB. On the
* transconductor bench MP's third-order term is expansive and MN's compressive,
* but the branch cancels only a seventh of MN's at tt, and on the whole mixer it
* moves the intercept by under 0.1 dB.
XRP RFP SP VSS rppd w=1u l=20u b=0 ; 5.2 kohm, chosen on the whole mixer, where the extracted intercept moves under 0.15 dB with it
XRN RFN SN VSS rppd w=1u l=20u b=0
XMPP IB VPG SP VDD sg13_lv_pmos w=96u l=0.13u ng=24 ; weak inversion at 9.3 uA at tt, wide so that I stays well below its specific current
XMPN IA VPG SN VDD sg13_lv_pmos w=96u l=0.13u ng=24

* BRANCH LIFT
* A current from the supply lifts SP and SN above VCM. The current returns through the
* termination, and mlm_bias sinks the same amount from VCM.
XRLP VDD SP VSS rppd w=0.5u l=15u b=0 ; 7.9 kohm, keeps MP's source-drain voltage over 4 kT/q at ff, 1.08 V, 85 C
XRLN VDD SN VSS rppd w=0.5u l=15u b=0

.ends mlm_transconductor
