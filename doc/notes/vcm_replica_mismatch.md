# MN's bias current under mismatch

Over 8 fixed-seed mismatch samples the supply power tracked the gain (r = 0.99 at tt) and the gain tracked the intercept (r = -0.88), and at ss, 1.08 V, 85 C the intercept ran from +2.56 to +5.10 dBm, one sample below the +3 dBm limit.

## Cause

MN's gate sits at VCM, the gate-source voltage of the replica XMNR. The replica was a single 4/0.13 finger, so its threshold (about 5.4 mV sigma) and its one length draw reached MN's current at about 1.1 % per mV. The lift-return mirror XMLD/XMLK (1.66/0.13) sank about 90 uA from VCM with about 8 mV of threshold sigma per device, which moved the replica's own 98 uA by about 7 % (sigma). In a mismatch run of the operating point alone, MN's current spread 7.4 % (sigma over mean) and VCM 7.5 mV.

## Fix

- The replica is six one-finger 4/0.13 devices (XMNR to XMNR6), each with its own draws, at MN's current density.
- It is fed from its own PMOS line pcm (XMCD 45/2 diode, XMCM 435/2 mirror, 1 pF), so the 435 um mirror gate is not on the reference loop. The line is set through a self-cascoded NMOS turnaround (10/4 under 40/1) by two small copies, XMCQ (65/2, 13/8 I_Q) on pq and XMCG (20/2, I_GM / 2) on pgm. Those replace XMCQ 90/2 and XMCG 50/2, so pgm and pq carry less gate than before.
- The lift-return mirror is 20/2 (8 fingers). Its diode sits about 0.2 V below SP, so a resistor that matched the lift at tt alone (7.8 kohm) would give the copy too flat a supply slope. XRLS is 6.0 kohm instead (5.4 before), and XMLQ (I_Q, as XMNQ) takes the excess back out. The copy then follows the lift within 3 uA over the supply range at tt, and within 13 uA over the corners and supplies, where 460 to 760 uA feed the replica.
- The I_Q and I_GM mix (13/8 and 1/2) and the 87/9 mirror ratio were fitted so that MN's current stays where the one-finger replica had it.

The turnaround was first a plain 10/4 mirror. Its copy followed the level of pcm, and so the supply: at ff, -40 C (wcs passives) it rose 3.4 % from 1.08 to 1.32 V, and with the self-cascode it rises 1 %.

## Results

Operating point of the whole mixer on the schematic, LO and RF at rest, MN split into its 24 fingers as the extraction has it. Runs of an operating-point deck with `signoff sim` outside the repository, before (commit 5b0af09) and after.

| Corner | MN per side (uA) | VCM (mV) | VPG (mV) | VLO, VFOL, VBP, VBG, VBN |
|---|---|---|---|---|
| tt | 1973.1 / 1973.7 | 600.1 / 600.1 | 278.1 / 278.2 | unchanged |
| slow_cold | 1588.9 / 1601.9 | 665.9 / 666.6 | 237.0 / 237.7 | unchanged |
| fast_hot | 2621.2 / 2630.8 | 541.7 / 542.1 | 316.0 / 316.4 | unchanged |

Over the crossings of the same deck (the seven process and passive crossings of `make crossings`, and 1.08 and 1.32 V at each corner) MN's current stays within 1.0 % of its old value. Over 120 mismatch samples at tt, MN's current spreads 2.9 % instead of 7.4 %, and VCM 2.5 mV instead of 7.5 mV.

Mismatch runs of the mixer, 8 fixed-seed samples, transconductor and multiplier extracted, bias and IF buffer on the schematic. At tt they are `signoff sim signoff/mixer.toml mixing twotone --corner tt`, before on commit 5b0af09 and after on commit af1aa31, both on the core as first drawn. At slow_cold and ss_hot_low they are the mismatch configuration (`make mismatch`) run on commit 4b38788 and the same configuration run on commit 5b0af09. doc/mismatch.md now holds the run on the core tuned for the intercept, which is not the one in this table.

| Corner | Figure | Before: mean, sigma, least, greatest | After: mean, sigma, least, greatest |
|---|---|---|---|
| tt | IIP3 (dBm) | 6.47, 0.38, 5.74, 6.82 | 6.80, 0.11, 6.65, 6.93 |
| tt | gain (dB) | 6.29, 0.44, 5.60, 6.89 | 6.30, 0.10, 6.16, 6.41 |
| tt | supply (mW) | 8.14, 0.39, 7.57, 8.69 | 8.90, 0.12, 8.76, 9.03 |
| slow_cold | IIP3 (dBm) | 5.41, 0.80, 3.97, 6.21 | 5.68, 0.25, 5.40, 6.01 |
| slow_cold | gain (dB) | 6.83, 0.50, 6.02, 7.51 | 6.91, 0.13, 6.75, 7.06 |
| ss_hot_low | IIP3 (dBm) | 3.94, 0.85, 2.56, 5.10 | 4.06, 0.24, 3.73, 4.35 |
| ss_hot_low | gain (dB) | 5.67, 0.34, 5.07, 6.09 | 5.69, 0.08, 5.58, 5.79 |

The nominal run at tt gives 6.23 dB and +6.87 dBm against 6.25 dB and +6.66 dBm before. The intercept gained 0.2 dB although MN's current did not move, and the likely reason is VCM's lower impedance with six replica fingers. The supply grew by 0.77 mW at tt, most of it the replica's 0.5 mA more.

Every sample now meets the +3 dBm limit, but at ss_hot_low 4 of 8 samples stay below the +4 dBm design target, because the mean there is only +4.06 dBm. That is the core's intercept, not the bias spread.

Start-up on the extracted core (`signoff sim signoff/mixer.toml startup reference reference_zero --corner tt,slow_cold,fast_hot`):

| Corner | startup (us) | startup_zero (us) | reference ramp (us) | reference zero (us) |
|---|---|---|---|---|
| tt | 1.08 / 1.03 | 0.67 / 0.22 | 1.01 / 0.98 | 0.24 / 0.20 |
| slow_cold | 1.27 / 1.18 | 1.21 / 0.29 | 1.19 / 1.16 | 0.32 / 0.28 |
| fast_hot | 0.96 / 0.93 | 0.35 / 0.20 | 0.91 / 0.89 | 0.21 / 0.18 |

At -40 and 85 C and 1.08 and 1.32 V around each corner (`--at vdd=1.08,1.32 --at temp=-40,85`) the worst case is now 1.22 us from the ramp and 0.30 us from the zero state, against 1.27 and 1.21 us before. The zero-state time fell because the larger replica charges the 20 pF on VCM faster and pgm carries less gate.
