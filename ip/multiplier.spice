.subckt mlm_multiplier IA IB LOP LON OUTP OUTN VFOL VBP VLO VDD VSS

* LO TERMINATION
* Across the pins it sets the LO swing at the gates, which keeps nodes A and B within the
* window that MN and the switches both need. The centre tap holds the quad gates at VLO,
* so the LO source can be AC-coupled.
XRLOP LOP VLO VSS rppd w=8u l=1.58u b=0 ; 60 ohm, half of the 120 ohm across the pins at tt, contacts included
XRLON LON VLO VSS rppd w=8u l=1.58u b=0 ; 60 ohm, matched to XRLOP, so the tap sits at the LO's null

* LO QUAD
* Wide enough for moderate inversion, so the switches stay hard with the halved LO and
* present a low impedance to MN's drains.
XM1 OUTP LOP IA VSS sg13_lv_nmos w=128u l=0.2u ng=32 ; 0.89 mA each at balance at tt, 4 um fingers like the VLO replica
XM2 OUTN LON IA VSS sg13_lv_nmos w=128u l=0.2u ng=32
XM3 OUTP LON IB VSS sg13_lv_nmos w=128u l=0.2u ng=32
XM4 OUTN LOP IB VSS sg13_lv_nmos w=128u l=0.2u ng=32

* FOLLOWERS
XMFA VDD VFOL IA VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; 35 uA at LO balance at tt, off near the LO peaks
XMFB VDD VFOL IB VSS sg13_lv_nmos w=4u l=0.13u ng=2

* OUTPUT SOURCES
* The whole MN current flows through the quad, and these sources take the part that the
* loads cannot, so the quad current stays high while the outputs sit high enough for the
* switches to stay saturated at the LO peaks.
XMOP OUTP VBP VDD VDD sg13_lv_pmos w=900u l=0.5u ng=90 ; 0.79 mA at tt, three times wider for saturation margin at the output crest
XMON OUTN VBP VDD VDD sg13_lv_pmos w=900u l=0.5u ng=90

* LOADS
XR0P VDD OUTP VSS rppd w=2u l=1.67u b=0 ; 250 ohm
XR0N VDD OUTN VSS rppd w=2u l=1.67u b=0

* OUTPUT FILTER
XCOP OUTP VSS cap_cmim w=36u l=36u ; 2 pF, takes the 4.6 GHz ripple off the output troughs
XCON OUTN VSS cap_cmim w=36u l=36u

.ends mlm_multiplier
