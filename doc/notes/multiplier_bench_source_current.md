# Multiplier bench ran the wider output sources at three times their current

The first `signoff run -j 2 signoff/multiplier.toml` with the 900 um output sources gave a core gain of -1.32, -2.84 and -0.07 dB at tt, slow_cold and fast_hot, against at least 5.4 dB. DRC and LVS passed in the same run.

Cause: the bench sets VBP from a diode of one source finger at 27 uA, as the bias block's XMBR does. With 90 fingers in place of 30, each source carried about three times its 0.8 mA, more than the quad delivers to its output. At tt the load drop fell to 96 mV, and the sources left saturation and shunted the outputs.

Fix in benches/blocks/multiplier.sp: the diode has three source fingers, so the sources again carry 30 times its current, and the replicas on VBP (XMCS, XMLS, XMFS) are three times wider, so they keep their currents. At the lower gate drive the reference read 30.6 uA with XRBP at 94 um, so XRBP is now 106 um, which gives 27.4 uA and MN 2.18 mA at tt (`signoff sim signoff/multiplier.toml core --corner tt`). The same run of signoff/multiplier.toml on commit ea04659 then gave 7.85, 6.66 and 8.26 dB on the extracted block.

The bias block (ip/bias.spice) still has a one-finger XMBR and needs the same scaling before the whole mixer is run. The transconductor bench's stand-ins for the bias block and the multiplier keep their former sizes too.
