.subckt mlm_transconductor RFP RFN IA IB VCM VPG VDD VSS

* TERMINATION
XRTP RFP VCM VSS rppd w=8u l=1.27u b=0 ; 50 ohm, matches the source half and halves the pin swing
XRTN RFN VCM VSS rppd w=8u l=1.27u b=0

* MAIN PAIR
XMNP IA RFP VSS VSS sg13_lv_nmos w=48u l=0.2u ng=24 ; 2.2 mA and 14 mS at tt, L above minimum for lower DIBL
XMNN IB RFN VSS VSS sg13_lv_nmos w=48u l=0.2u ng=24

* DERIVATIVE SUPERPOSITION BRANCHES
* The drains cross over: MP on the RFP side sources into IB while MN on the
* RFP side sinks from IA, so their first-order currents add in IA - IB and
* their third-order currents, of opposite sign, subtract.
XRP RFP SP VSS rppd w=1u l=8u b=0 ; 2.1 kohm, degeneration that sets how much g2 feeds back into g3
XRN RFN SN VSS rppd w=1u l=8u b=0
XMPP IB VPG SP VDD sg13_lv_pmos w=96u l=0.13u ng=48 ; weak inversion at about 8 uA, wide so that I stays well below its specific current
XMPN IA VPG SN VDD sg13_lv_pmos w=96u l=0.13u ng=48

.ends mlm_transconductor
