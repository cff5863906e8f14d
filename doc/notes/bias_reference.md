# Bias reference core (mlm_bias)

## Design

The reference is a beta multiplier. XM1 is the unit NMOS diode, XM2 is four times wider with XRS in its source, and XMP1 and XMP2 close the loop. Both NMOS devices sit in moderate inversion at L = 2 um, so I_GM is a constant-gm current of about 34 uA at tt (19 to 54 uA over the corners).

The NMOS devices of this kit have a low output resistance even at L = 2 um, and the loop gain at the working point multiplies the drain-voltage error about three times. XM2 is therefore cascoded by XM2C. Its gate (ncas) is the top of XRX, a resistor in series with the diode XM1, so it sits I_GM x RX above ngm. That offset scales with the overdrive of the pair over the corners, because both go as 1/(beta R). In DC sweeps at tt, ss (-40 and 85 C) and ff (85 C), I_GM stays within 2.2 % of its 1.2 V value over 1.08 to 1.32 V. An earlier version without the cascode moved 10 to 13 % at tt.

The start-up device XMS1 pulls pgm into ncas while the loop is off. Its gate (kick) is held high by the weak pull-up XMS3 and pulled low by XMS2 once ngm reaches its working level. When the reference runs, the start-up branch draws 0.31 to 0.90 uA through XMS3, and XMS1 leaks below 0.4 nA.

## Quad reference

I_Q sets the current of the commutating quad, and the load drop I_Q x R0 must stay in a narrow window. I_Q is the sum of two currents drawn from the PMOS diode XMPQ:

- A falling share of about 24 uA at tt. XMPA feeds I_GM / 4 into the stacked diodes XMDA and XMDB. The follower XMF (twice XMDA) puts the VGS of XMDB, a low-density device, across XRF.
- A rising share of I_GM / 8 from the cascoded copy XMG and XMGC.

The falling share is a VGS over an rppd resistor, so the sheet resistance cancels in its part of I_Q x R0, but it carries the NMOS threshold and falls with temperature. The rising share goes as 1/(beta R) like I_GM and cancels that slope. The whole quad reference is open loop and has no zero state of its own.

No feedback amplifier is used.

## Mirror nodes

Replicas are added later and hang from these nodes. The output ports are not yet connected inside the block.

| Node | Current | Diode | Size | Side |
|---|---|---|---|---|
| ngm | I_GM | XM1 | w=20u l=2u ng=8 (2.5 um fingers) | NMOS |
| ncas | cascode gate for NMOS copies | top of XRX | I_GM x RX above ngm | NMOS |
| pgm | I_GM | XMP2 | w=40u l=2u ng=8 (5 um fingers) | PMOS |
| pq | I_Q | XMPQ | w=40u l=2u ng=8 (5 um fingers) | PMOS |
| nq | I_Q | XMNQ | w=10u l=2u ng=4 (2.5 um fingers) | NMOS |

NMOS copies should be cascoded from ncas, as XMG and XMGC are. Note that such a copy runs at a lower drain voltage than XM1 and delivers about 6 % below its width ratio at tt. Each of pgm, ngm, pq and nq carries 1 pF of cap_cmim to its own rail.

## Results

I_Q x R is I_Q times a 1 kohm rppd test resistor (w=1u l=3.62u b=0) at the same corner. Settling is the last time at which I_GM or either side of I_Q is more than 5 % away from a second copy of the block held at its working point on a steady supply. The ramp runs from 0 V to full supply in 1 us, and settling is counted from its start. The zero-state run holds ngm and ncas at 0 V and pgm at the supply during the operating point and releases them at t = 0.

| Corner | Process | VDD (V) | T (C) | Passives | I_GM (uA) | I_Q (uA) | I_Q x R (mV) | Supply (uA) | Ramp settle (us) | Zero settle (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.20 | 27 | typ | 33.9 | 28.1 | 28.1 | 133 | 0.93 | 0.15 |
| slow_cold | ss | 1.08 | -40 | wcs | 19.3 | 27.6 | 30.1 | 99 | 1.10 | 0.21 |
| fast_hot | ff | 1.32 | 85 | bcs | 53.9 | 30.7 | 28.0 | 184 | 0.83 | 0.12 |
| crossing | ss | 1.08 | 85 | wcs | 37.4 | 26.9 | 29.6 | 139 | 1.10 | 0.22 |
| crossing | ff | 1.08 | 85 | bcs | 52.1 | 29.5 | 26.9 | 177 | 0.91 | 0.15 |
| crossing | ff | 1.32 | -40 | bcs | 28.8 | 29.6 | 26.8 | 125 | 0.80 | 0.10 |
| crossing | tt | 1.20 | 27 | res wcs | 29.5 | 24.9 | 27.2 | 117 | 0.94 | 0.16 |
| crossing | tt | 1.20 | 27 | res bcs | 39.6 | 32.1 | 29.2 | 154 | 0.93 | 0.15 |

Over these eight cases I_Q x R spreads 1.12 times (26.8 to 30.1 mV). The three sign-off corners come from `signoff sim signoff/mixer.toml reference --corner CORNER` and `reference_zero`. The crossings were run with ngspice directly on the same two decks, with the kit's corner libraries, temperature and supply put in front of them.

We also ran both decks over the full grid of tt, ss and ff, -40, 27 and 85 C, 1.08, 1.2 and 1.32 V and typ, wcs and bcs passives (81 cases). Every case settled within 1.11 us of the ramp start and within 0.23 us of release. I_Q x R spreads 1.39 times over that grid, from 24.1 mV (ff, wcs, 1.08 V, 27 C) to 33.5 mV (ss, bcs, 1.32 V, 85 C). The grid pairs fast transistors with slow resistors, which the eight cases above never do.

## Limits

The falling share carries the NMOS threshold spread, so I_Q x R is 21 % higher at ss than at ff (27 C, 1.2 V, typ passives). We found no open-loop scheme that removes it. Temperature moves I_Q x R by about 2 % from -40 to 85 C, the supply by 4 % from 1.08 to 1.32 V and the resistor corners by 7 % from wcs to bcs. Mismatch was not simulated.

Without XMS1, both decks report 5 us (the end of the record) at tt and slow_cold, with the held copy still at its working point. A reference stuck near zero therefore fails the settling figure.
