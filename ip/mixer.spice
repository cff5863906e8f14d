.include transconductor.spice
.include multiplier.spice
.include if_buffer.spice
.include bias.spice

.subckt mlm_mixer VDD VSS RFP RFN LOP LON IFP IFN VCM VLO

XGM RFP RFN IA IB VCM VPG VDD VSS mlm_transconductor
XCORE IA IB LOP LON OUTP OUTN VFOL VBP VLO VDD VSS mlm_multiplier
XBUF OUTP OUTN IFP IFN VBG VBN VDD VSS mlm_if_buffer
XBIAS VDD VSS VCM VPG VLO VFOL VBP VBG VBN mlm_bias

* WIRING ESTIMATES
XWCM VCM VSS cparasitic c=30f ; VCM spine to both termination taps
XWLO VLO VSS cparasitic c=30f
XWPG VPG VSS cparasitic c=15f
XWBP VBP VSS cparasitic c=15f
XWFL VFOL VSS cparasitic c=15f
XWBG VBG VSS cparasitic c=15f
XWBN VBN VSS cparasitic c=15f
XWOP OUTP VSS cparasitic c=20f ; core to buffer
XWON OUTN VSS cparasitic c=20f

.ends mlm_mixer
