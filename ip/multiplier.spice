.subckt mlm_multiplier IA IB LOP LON OUTP OUTN VFOL VBP VDD VSS

* LO TERMINATION
* 100 ohm across the pins matches the LO source and halves its swing at the gates, which
* keeps nodes A and B within the window that MN and the switches both need.
XRLO LOP LON VSS rppd w=4u l=1.25u b=0

* LO QUAD
* Wide enough for moderate inversion, so the switches stay hard with the halved LO and
* present a low impedance to MN's drains.
XM1 OUTP LOP IA VSS sg13_lv_nmos w=128u l=0.2u ng=32 ; 1.1 mA each at balance, 4 um fingers like the VLO replica
XM2 OUTN LON IA VSS sg13_lv_nmos w=128u l=0.2u ng=32
XM3 OUTP LON IB VSS sg13_lv_nmos w=128u l=0.2u ng=32
XM4 OUTN LOP IB VSS sg13_lv_nmos w=128u l=0.2u ng=32

* FOLLOWERS
XMFA VDD VFOL IA VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; about 20 uA at LO balance, off near the LO peaks
XMFB VDD VFOL IB VSS sg13_lv_nmos w=4u l=0.13u ng=2

* OUTPUT SOURCES
* The whole MN current flows through the quad, and these sources take the part that the
* loads cannot, so the quad current stays high while the outputs sit high enough for the
* switches to stay saturated at the LO peaks.
XMOP OUTP VBP VDD VDD sg13_lv_pmos w=300u l=0.5u ng=30 ; about 0.8 mA, wide for a low saturation voltage at the output crest
XMON OUTN VBP VDD VDD sg13_lv_pmos w=300u l=0.5u ng=30

* LOADS
XR0P VDD OUTP VSS rppd w=2u l=1.67u b=0 ; 250 ohm
XR0N VDD OUTN VSS rppd w=2u l=1.67u b=0

* OUTPUT FILTER
XCOP OUTP VSS cap_cmim w=25.8u l=25.8u ; 1 pF, takes the 4.6 GHz ripple off the output troughs
XCON OUTN VSS cap_cmim w=25.8u l=25.8u

.ends mlm_multiplier
