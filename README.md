# MetroLinear Mixer

MetroLinear is a 1.2 V double-balanced down-conversion mixer for IHP SG13G2. It converts a 2.4 GHz RF input with a 2.3 GHz LO to a 100 MHz IF, and is meant for the receive path of a low-power radio, where its input intercept sets the blocker tolerance. The RF stage is linearized by derivative superposition: each strong-inversion NMOS transconductor has a weak-inversion PMOS with a series resistor beside it, and the two third-order terms, of opposite sign, subtract.

The RF input is terminated on chip in 100 ohm and converted to current by the NMOS pair. The whole current flows through two low-impedance nodes (A and B), where small followers hold the level, into a wide LO-driven quad that commutates it into rppd loads. PMOS sources on the core outputs take the part of the DC that the loads cannot, so the outputs sit high enough for the switches to stay saturated at the LO peaks. The LO is terminated in 100 ohm across its pins, which halves its swing at the gates and keeps nodes A and B in the window that MN and the switches both need. AC-coupled PMOS followers drive the IF pins. A beta-multiplier reference with start-up biases every block and sets the RF and LO common modes.

```
 RFP/RFN --[100 ohm, tap to VCM]--> mlm_transconductor --IA/IB--> mlm_multiplier --OUTP/OUTN--> mlm_if_buffer --> IFP/IFN
                                     MN pair, R + MP (crossed)      followers, LO quad, R0,           AC-coupled followers
                                                                    output sources, 1 pF filters
 LOP/LON (on VLO) --[100 ohm across]---------------------------------> quad gates
 mlm_bias: VCM (pin), VLO (pin), VPG, VFOL, VBP, VBG, VBN
```

## Results

Every figure below is from the schematic netlists, from `signoff run signoff/mixer.toml` as run by `.ci/run` before the transconductor and the multiplier were drawn. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs).

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Conversion gain (dB) | at least 4 | 5.08 | 5.03 | 4.17 |
| IIP3, -15 dBm per tone (dBm) | at least +3 | +3.97 | +3.30 | +4.93 |
| IF offset, 3 sigma of 24 samples (mV) | within 30 | 2.4 | | |
| Start-up from a 1 us ramp (us) | at most 2 | 1.30 | 1.58 | 1.08 |
| Start-up from the zero state (us) | at most 2 | 0.50 | 0.55 | 0.37 |
| DSB noise figure, .noise estimate (dB) | at most 16 | 15.0 | | |
| Supply power (mW) | at most 18 | 8.7 | | |
| Model agreement (dB) | within 1.5 | not built | | |
| Least MP source-drain voltage, two tones (mV), own row | at least 100 | 46.7 | 61.5 | 56.1 |
| Least quad current over its mean, two tones, own row | at least 0.2 | 0.062 | 0.0063 | 0.19 |

The IIP3 stretch goal (+10 dBm at tt) is missed, and so are our own two headroom rows, which keep the weak-inversion branch in saturation and the quad current away from zero. The error budget, split by block at each corner, is in [doc/budget.md](doc/budget.md). What is not met or not built yet is listed in `signoff/pending`, which CI prints.

mlm_transconductor is now drawn, and the mixer's rows take its extracted netlist (capacitance only). At tt the mixing and two-tone benches then give 4.94 dB of gain and +3.80 dBm of IIP3 (`signoff sim signoff/mixer.toml mixing twotone --corner tt`); the other corners have not been run on it yet.

| mlm_transconductor (`signoff run signoff/transconductor.toml`) | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Transconductance per side at 2.4 GHz, extracted (mS) | at least 10 | 19.24 | 14.90 | 23.76 |
| Same, schematic (mS) | | 19.37 | 15.03 | 23.90 |

The schematic row is from `signoff sim signoff/transconductor.toml transconductor --schematic` at the three corners. In the sign-off run the layout passes the kit's DRC deck and LVS, covers 1554 um2 and carries 183 fF of extracted wiring capacitance. Its picture, [doc/layout_transconductor.png](doc/layout_transconductor.png), is made by `make pictures`.

## Use

The main job runs the mixing and two-tone benches at the typical corner and prints the gain and IIP3:

    make main

The tests:

    make test

The sign-off command `signoff` is a tool that this project needs. It judges the benches at every corner against the locked limits; only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. `bash .ci/run` installs what it uses, runs the tests and the whole sign-off run, and prints the pending list.

`make build` draws mlm_transconductor and mlm_multiplier into build/layout with Magic (`make layout`) and reads every configuration. Longer runs are make targets whose results are committed:

| Target | What it runs | Result |
|---|---|---|
| `make budget` | the error budget at the three corners, on the schematic | doc/budget.md |
| `make crossings` | each block's shortest bench, and the mixer's gain and intercept, at the crossings of the specification's ranges | doc/crossings.md |
| `make pictures` | the layout pictures | doc/layout_*.png |

Other needs: ngspice 45, Magic and KLayout with the IHP SG13G2 kit under `PDK_ROOT`, and Python 3 with the packages in `requirements.txt`.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block, and the top `mlm_mixer` (wiring only) |
| `benches/` | whole-mixer ngspice decks and their post script |
| `benches/blocks/` | the bias, IF buffer, transconductor and multiplier blocks' own decks |
| `layout/` | Magic Tcl scripts that draw the transconductor and the multiplier, and the KLayout scripts that finish their GDS and draw their pictures |
| `metrolinear/` | spectrum and intercept code, the noise-figure formula and the error budget |
| `signoff/` | the mixer's sign-off configuration with its locked limits, each drawn block's own analog configuration, and the pending list |
| `doc/` | the design review, the budget, the design notes and the layout pictures (made by `make pictures`) |

## Ports of mlm_mixer

| Port | Use |
|---|---|
| VDD, VSS | 1.08 to 1.32 V supply |
| RFP, RFN | RF input, terminated in 100 ohm to VCM |
| LOP, LON | LO input, 0 dBm differential, DC level from VLO |
| IFP, IFN | IF output, into 5 kohm in parallel with 1 pF each |
| VCM | RF common mode (output, 20 pF on chip) |
| VLO | LO common mode (output, for the LO source to ride on) |
