.subckt mlm_if_buffer INP INN OUTP OUTN VBG VBN VDD VSS

* COUPLING
XCP GP INP cap_cmim w=36u l=36u ; 1.95 pF, about 13 times the gate load, so 7 % is lost to division
XCN GN INN cap_cmim w=36u l=36u
XRP GP GB VSS rppd w=1u l=16u b=0 ; 4.2 kohm, tau 9 ns at tt and 7.5 to 10.7 ns over the passive corners
XRN GN GB VSS rppd w=1u l=16u b=0

* FOLLOWERS
* PMOS with the n-well on the source: no body effect, which would hold an NMOS follower near 0.83.
XMFP VSS GP OUTP OUTP sg13_lv_pmos w=300u l=0.2u ng=60 ; gm 11 to 12 mS, gate-drain overlap 0.11 pF
XMFN VSS GN OUTN OUTN sg13_lv_pmos w=300u l=0.2u ng=60

* SOURCES
XMSP OUTP BP VDD VDD sg13_lv_pmos w=180u l=0.5u ng=36 ; 36 times XMD, 0.95 mA with 0.14 V of margin left at slow_cold
XMSN OUTN BP VDD VDD sg13_lv_pmos w=180u l=0.5u ng=36
XMB BP VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ; copy of the 25 uA reference diode
XMD BP BP VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ; one source finger
XCB BP VDD cap_cmim w=20u l=20u

* GATE LEVEL
* GB sits one replica VSG below the level that XMT copies from VBG, so the outputs follow the
* follower VSG over the corners. XMK keeps XMT near the density of the bias replica, and the low
* resistance of XRR sets the common-mode time constant close to the differential one.
XMT VDD VBG TL VSS sg13_lv_nmos w=80u l=1u ng=16 ; twice the bias replica, 25 uA plus the replica current
XMK TL VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ; 25 uA
XMR GB GB TL TL sg13_lv_pmos w=20u l=0.2u ng=4 ; follower replica at about 0.4 of its density
XRR GB VSS VSS rppd w=1u l=7.5u b=0 ; 2 kohm
XCR GB VSS cap_cmim w=20u l=20u

* WIRING ESTIMATES
XWGP GP VSS cparasitic c=15f
XWGN GN VSS cparasitic c=15f
XWIP INP VSS cparasitic c=30f ; MIM bottom plate and route from the core
XWIN INN VSS cparasitic c=30f
XWOP OUTP VSS cparasitic c=100f ; follower n-well and route to the pin
XWON OUTN VSS cparasitic c=100f

.ends mlm_if_buffer
