.subckt mlm_multiplier IA IB LOP LON OUTP OUTN VFOL VBP VDD VSS

* CURRENT SOURCES
* They carry the part of the transconductor current that the loads cannot,
* about 0.8 mA each at tt. Short channel keeps their capacitance at A and B small.
XMSA IA VBP VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6
XMSB IB VBP VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6

* FOLLOWERS
XMFA VDD VFOL IA VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; about 30 uA at LO balance, off near the LO peaks
XMFB VDD VFOL IB VSS sg13_lv_nmos w=4u l=0.13u ng=2

* LO QUAD
XM1 OUTP LOP IA VSS sg13_lv_nmos w=32u l=0.2u ng=16 ; 0.65 mA each at balance, L=0.2u lowers VT and so VLO
XM2 OUTN LON IA VSS sg13_lv_nmos w=32u l=0.2u ng=16
XM3 OUTP LON IB VSS sg13_lv_nmos w=32u l=0.2u ng=16
XM4 OUTN LOP IB VSS sg13_lv_nmos w=32u l=0.2u ng=16

* LOADS
XR0P VDD OUTP VSS rppd w=2u l=1.88u b=0 ; 280 ohm, 0.36 V drop at 1.3 mA
XR0N VDD OUTN VSS rppd w=2u l=1.88u b=0

.ends mlm_multiplier
