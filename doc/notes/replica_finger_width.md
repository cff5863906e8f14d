# Replicas with another finger width

Halving the finger count of MN, MP, the quad and the output sources (to shorten the extracted netlist) raised the gain by 0.9 dB and cut the intercept by 1.6 to 3.2 dB at the three corners, and the supply rose by 1 mW.

Cause: in this kit the threshold moves with the finger width, not only with the length. The VCM replica XMNR was one 4 um finger while MN had 2 um fingers, so MN had run about 20 % below the current that its feed asked for, and the design had been tuned around that error. The VLO replica and the output source diode had the same kind of mismatch.

Fix: every replica now has the finger width of the device it copies (MN, MP, the quad and the output sources), and the MN feed was scaled back by 0.84 to the intended current.

Figures are from `signoff sim` runs of scratch copies of the schematic at the three corners.
