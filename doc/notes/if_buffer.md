# IF buffer (mlm_if_buffer)

## Design

Each side is a PMOS source follower (XMFP, XMFN) with its n-well tied to its source and its drain on VSS, fed from VDD by a PMOS current source (XMSP, XMSN). The follower gate is AC-coupled from the core output through a 1.95 pF cap_cmim and biased through a 4.2 kohm rppd from the node GB. We chose the PMOS follower because the body effect of an NMOS follower (gmb/gm of 0.08 to 0.10 in this kit) holds its gain near 0.83 into the load, below the 0.85 that the gain budget asks for.

The sources copy VBN through XMB (a 1:1 copy of the 25 uA reference diode) and the PMOS diode XMD, one finger of the 36-finger sources. Each source carries about 0.95 mA, of which about 0.1 mA goes into the 5 kohm load.

The follower gate sits only 0.01 to 0.1 V above VSS, because the follower VSG (0.50 to 0.58 V) is nearly the whole output level. GB is made inside the block so that the bias block only has to deliver a plain level:

- XMT, an NMOS follower from VBG, copies the target level onto TL. XMK adds a fixed 25 uA so that XMT stays near the current density of the bias replica.
- XMR, a small copy of the follower, hangs from TL as a diode, so GB is one follower VSG below the target level.
- XRR (2 kohm) carries the replica current to VSS. Its low value keeps the common-mode time constant of the coupling close to the differential one.

Note that the 4.2 kohm bias resistors appear across the core loads at IF, so the core sees R0 in parallel with 4.2 kohm. The bench prints this as `acore_150m`, the gain from the core's open-circuit voltage behind 350 ohm, next to `abuf_150m`, the gain from the pins.

## Ports

| Port | Direction | Use |
|---|---|---|
| INP, INN | in | core outputs, DC level 0.66 to 1.1 V |
| OUTP, OUTN | out | IF pins, 5 kohm in parallel with 1 pF each |
| VBG | in | target level plus an NMOS replica VGS, no DC current |
| VBN | in | NMOS reference diode voltage, gate load only |
| VDD, VSS | supply | |

## Bias requirements

- VBN is the gate-source voltage of a diode-connected sg13_lv_nmos, w=4u l=1u ng=2, carrying the reference current I_REF. XMB and XMK copy it 1:1.
- VBG is V_LEVEL plus the gate-source voltage of a diode-connected sg13_lv_nmos, w=40u l=1u ng=8, carrying I_REF with its source on V_LEVEL. XMT is twice that device and runs at about the same density, so TL lands on V_LEVEL. V_LEVEL can be I_REF into an rppd of about 18.8 kohm.
- V_LEVEL is 0.47 V. For V_LEVEL from 0.41 to 0.53 V the outputs stay within 0.47 to 0.60 V at the three sign-off corners, with both margins above 0.1 V. At the ss, 1.32 V, -40 C crossing and 0.53 V they reach 0.605 V.
- I_REF is 25 uA at tt. The rows still hold from 18 to 30 uA at slow_cold and from 18 to 50 uA at fast_hot. At 35 uA and slow_cold the source margin falls to 0.09 V.
- VBG then reads 0.79 V at tt, 0.87 V at slow_cold and 0.71 V at fast_hot, so the device that feeds the VBG replica keeps at least 0.2 V at slow_cold.

The two tolerances were checked one at a time, not together.

## Testbench

benches/blocks/if_buffer.sp drives each input from 350 ohm with the core's 0.1 pF, on a 0.85 V level. Two tones of 0.1 V per side at 100 and 125 MHz give 0.08 V per tone at the outputs, and a common 0.1 V ripple at 4.6 GHz and an opposite 0.03 V ripple at 2.3 GHz ride on top. VBN and VBG come from kit replicas fed by ideal 25 uA sources and reach the pins through 5 kohm.

The deck runs an operating point, an AC sweep and two transients. The two-tone record is one 25 MHz beat period from 60 ns, taken with a 5 ps step, and the tone and IM3 amplitudes are computed over it with trapezoidal weights. The margins are the least drain-source voltage less the model's vdss over that record. The second transient steps the core level by 0.2 V at 100 ns and compares the output common mode before the step with its value from 50 to 90 ns after it. Every measure starts from a sentinel, and `measures_missing` counts those that found no value. A figure derived from a missing measure is not printed.

The margins read device parameters (`@n.xdut.xmfp.nsg13_lv_pmos[vdss]` and so on), so on an extracted netlist the bench needs `--schematic`.

## Results

From `signoff sim signoff/mixer.toml buffer --corner CORNER` on the schematic.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| abuf_150m | 0.869 | 0.876 | 0.860 |
| abuf_75m | 0.857 | 0.869 | 0.840 |
| flat_db (75 over 150 MHz) | -0.12 | -0.08 | -0.20 |
| acore_150m | 0.816 | 0.826 | 0.803 |
| tau_ns | 9.00 | 10.65 | 7.48 |
| hp_loss_75m_db | 0.24 | 0.17 | 0.34 |
| im3_rej_db | 69.9 | 67.1 | 69.4 |
| out_dc_p (V) | 0.539 | 0.577 | 0.495 |
| margin_fol_p (V) | 0.199 | 0.265 | 0.135 |
| margin_src_p (V) | 0.260 | 0.138 | 0.397 |
| supply_ma | 1.97 | 1.77 | 2.14 |
| cm_step_residual_pct | 1.1 | 2.8 | 0.4 |
| vbg_v | 0.789 | 0.870 | 0.713 |
| vbn_v | 0.441 | 0.500 | 0.385 |

The N side reads within 2 mV of the P side. The time constant misses the 8 to 10.6 ns window at both passive corners, because cap_cmim and rppd each move by 10 %. The spread of 1.42 is wider than the window's 1.33, so the nominal value was put where slow_cold, the corner with the least gain, is just above the window and fast_hot loses 0.34 dB at 75 MHz.

`signoff sim signoff/mixer.toml buffer --corner tt --samples 24` gives an output offset (`offset_mv`, from the operating point) of -1.63 to 0.90 mV with a sigma of 0.64 mV, so 3 sigma is 1.9 mV. The follower pair alone contributes about 0.4 mV of sigma by the kit's Pelgrom coefficient, and the sources add their own mismatch scaled by gm_source / gm_follower, about 0.6.

Runs at the crossings (ff at 1.08 V and 85 C with bcs passives, ss at 1.32 V and -40 C with wcs passives) were made with ngspice called directly on the same deck. They gave abuf_150m of 0.855 and 0.882, outputs of 0.485 and 0.586 V, IM3 rejections of 67.0 and 71.1 dB and margins of at least 0.129 V.
