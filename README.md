# MetroLinear Mixer

MetroLinear is a 1.2 V double-balanced down-conversion mixer for IHP SG13G2. It converts a 2.4 GHz RF input with a 2.3 GHz LO to a 100 MHz IF, and is meant for the receive path of a low-power radio, where its input intercept sets the blocker tolerance. The RF stage carries the derivative-superposition branch of the specification: beside each NMOS transconductor, a weak-inversion PMOS with a series resistor, whose drain crosses to the other side. On the transconductor's own bench the two third-order terms have opposite signs, but the branch cancels only a seventh of MN's at tt, and on the whole mixer it moves the intercept by under 0.3 dB at every corner, so today the intercept is set by the core and MN's bias rather than by the branch (see Results).

The RF input is terminated on chip in 100 ohm and converted to current by the NMOS pair. The whole current flows through two low-impedance nodes (A and B), where small followers hold the level, into a wide LO-driven quad that commutates it into rppd loads. PMOS sources on the core outputs take the part of the DC that the loads cannot, so the outputs sit high enough for the switches to stay saturated at the LO peaks. The LO is terminated in 120 ohm across its pins, which keeps 55 % of its swing at the gates and so limits how far nodes A and B follow the LO's crest, inside the window that MN and the switches both need. The termination is two 60 ohm halves whose centre tap is the VLO pin, so the quad's gates keep their DC level when the LO source is AC-coupled. AC-coupled PMOS followers drive the IF pins. A beta-multiplier reference with start-up biases every block and sets the RF and LO common modes.

```
 RFP/RFN --[100 ohm, tap to VCM]--> mlm_transconductor --IA/IB--> mlm_multiplier --OUTP/OUTN--> mlm_if_buffer --> IFP/IFN
                                     MN pair, R + MP (crossed)      followers, LO quad, R0,           AC-coupled followers
                                                                    output sources, 2 pF filters
 LOP/LON --[2 x 60 ohm, tap to VLO]----------------------------------> quad gates
 mlm_bias: VCM (pin), VLO (pin), VPG, VFOL, VBP, VBG, VBN
```

## Results

The transconductor and the multiplier are drawn, and every whole-mixer row takes their extracted netlists (capacitance only). The bias and IF buffer blocks are still schematics, so signoff labels the rows "on the schematic". The figures below are from the datasheet's table run, `signoff sim signoff/mixer.toml mixing twotone noise offset startup branch model`, on commit 277e599 (the circuits of this revision), and [doc/datasheet.md](doc/datasheet.md) holds them with its curves. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs).

| Row | Limit | Netlist | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| Conversion gain (dB) | at least 4 | extracted | 5.48 | 5.83 | 5.39 |
| IIP3, -15 dBm per tone (dBm) | at least +3 | extracted | +8.51 | +6.96 | +8.11 |
| IIP3 stretch goal (dBm) | at least +10 at tt | extracted | +8.51 (missed) | | |
| IF offset, 3 sigma of 24 samples (mV) | within 30 | extracted | 2.3 | | |
| Start-up from a 1 us ramp (us) | at most 2 | extracted | 1.04 | 1.21 | 0.93 |
| Start-up from the zero state (us) | at most 2 | extracted | 0.24 | 0.32 | 0.21 |
| DSB noise figure, .noise estimate (dB) | at most 16 | extracted | 14.4 | | |
| Supply power (mW) | at most 18 | extracted | 8.6 | | |
| Model agreement, model gain less the transistors' (dB) | within 1.5 | model on the extracted core | 0.74 | 0.61 | 0.95 |
| Model IIP3, reported (dBm) | | model on the extracted core | +3.71 | +1.67 | +6.29 |
| Model input 1 dB compression, stretch (dBm) | at least -8 | model on the extracted core | -5.19 | -7.13 | -3.68 |
| MP source-drain voltage, least, own row (mV) | at least 100 | extracted | 315 | 335 | 285 |
| MN drain margin over its saturation voltage, least, own row (mV) | at least 0 | extracted | 44 | 40 | 54 |
| MP source-drain voltage less 4 kT/q, least, own row (mV) | at least 0 | extracted | 211 | 254 | 162 |
| Port current of node A or B over its mean, least, own row | at least 0.2 | extracted | 0.25 | 0.17 (pending) | 0.36 |
| IIP3 with the MP branches less that with MP's gate on the supply, own row (dB) | at least 3 at tt | extracted | -0.07 (pending) | | |

In the same run, 8 fixed-seed mismatch samples at tt give a gain from 5.37 to 5.88 dB and an IIP3 from +8.21 to +8.57 dBm. The mixing and two-tone benches drive the LO through blocking capacitors since the LO termination got its centre tap on VLO, and that alone raised the IIP3 at tt by about 0.3 dB against the LO source riding on VLO ([doc/notes/lo_centre_tap.md](doc/notes/lo_centre_tap.md)). `make mismatch` ([doc/mismatch.md](doc/mismatch.md)) gives, over 8 samples each, a least IIP3 of +6.45 dBm at slow_cold and +4.80 dBm at ss, 1.08 V, 85 C, and a least gain of 5.67 and 4.90 dB there. `make crossings` ([doc/crossings.md](doc/crossings.md)) gives a least gain of 4.72 dB and a least IIP3 of +5.68 dBm over the supply and temperature crossings of each corner and seven crossings of process, passives, supply and temperature, with MN's and MP's saturation margins held at every one (at least 15.7 and 82 mV). Both were run on commit 277e599.

The IIP3 stretch goal of +10 dBm at tt is missed. Its best figure is +8.34 dBm extracted and +9.62 dBm on the schematic, and the attempts are in [doc/notes/intercept_whole_mixer.md](doc/notes/intercept_whole_mixer.md). The model's gain is 0.60 to 0.94 dB above the transistors' at every corner, and its IIP3 1.5 to 5 dB below theirs, because the transconductor's common-mode square-law current is not in the model. The port-current row reads the quad's, the follower's and the port capacitance's current through 0 V sources in a copy of the top, and it stays pending at slow_cold. The branch row compares the mixer with a bench copy of the top whose VPG port of mlm_transconductor is on VDD, which turns MP off and keeps its capacitance, under the two-tone stimulus. `make branch` ([doc/branch.md](doc/branch.md)) gives a worth of -0.07, -0.05, +0.09 and +0.25 dB at tt, slow_cold, fast_hot and ss, 1.08 V, 85 C, against the 3 dB that the row asks at tt, so the row is pending. Three attempts with MN moved just past its third-order null and a lightly degenerated branch reached +0.23 dB at best on the schematic. The branch draws its distortion current from the RF pin and returns its rectified current through VCM, and MN, with 50 times its gm, takes both back, so the design as landed was kept. The attempts are in [doc/notes/branch_as_knob.md](doc/notes/branch_as_knob.md), the 1.08 V stack with MN past its null in [doc/notes/stack_past_null.md](doc/notes/stack_past_null.md), and a table of bias laws against MN's null in [doc/notes/mn_bias_law.md](doc/notes/mn_bias_law.md). The error budget, with the intercept split by block at each corner, is in [doc/budget.md](doc/budget.md) (`make budget`, schematic). What is not met or not built yet is listed in `signoff/pending`, which CI prints.

| Drawn block | Own row | Limit | tt | slow_cold | fast_hot | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|---|---|
| mlm_transconductor | transconductance per side at 2.4 GHz (mS) | at least 10 | 19.31 | 14.97 | 23.80 | 1525 | 176 |
| mlm_multiplier | conversion gain from the driving gates to the outputs (dB) | at least 5.4 | 7.55 | 6.48 | 7.78 | 8032 | 672 |

The block figures are extracted, from `signoff run signoff/transconductor.toml` and `signoff run signoff/multiplier.toml` in CI on commit 141df24, which also pass the kit's DRC deck and LVS. The transconductor bench's one-finger MN probes on node A and B take about 0.2 % off its transconductance. The pictures are [doc/layout_transconductor.png](doc/layout_transconductor.png) and [doc/layout_multiplier.png](doc/layout_multiplier.png).

The transconductor bench also prints MN's and the branch's third-order terms, from DC sweeps of the extracted transconductor on kit stand-ins of the bias and of the multiplier at LO balance, in `signoff sim signoff/transconductor.toml transconductor --corner tt,slow_cold,fast_hot` on commit 49126a1, and the same in CI on commit 141df24. Each g3 is that of the differential drain current against the source's open-circuit differential voltage, positive when expansive, and MN's null is the overdrive where its g3 turns compressive.

| Transconductor bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| MN's overdrive (V) | 0.162 | 0.139 | 0.197 |
| Overdrive of MN's null (V) | 0.149 | 0.136 | 0.160 |
| MN's g3, MP off (mA/V^3) | -1.66 | -1.33 | -3.14 |
| The branch's g3 (mA/V^3) | +0.23 | +0.20 | +0.69 |

On the bench's common-gate switches node A falls as MN's current rises, which makes MN compressive. With its drains held by ideal sources instead, as in the budget's diagnostic sweep, MN reads expansive (+1.37 mA/V^3 at tt, `make budget`, schematic), and one MN finger with its drain held at 0.32 V has its null at 0.21 V ([doc/notes/mn_bias_law.md](doc/notes/mn_bias_law.md)).

## Model

model/mixer.va is a Verilog-A model of the whole mixer with the pins of mlm_mixer, compiled by OpenVAF into build/model/mixer.osdi in `make build`. It is continuous-time only. The transconductor is a polynomial in the differential pin voltage, g1 v + g2 v^2 + g3 v^3 + g5 v^5, continued along its edge slope beyond the fitted range and softly limited at the largest current of the sweep. The core multiplies that current by its commutation curve, a function of the instantaneous LO pin voltage, into its output resistance and capacitance, and a cubic current across the outputs carries the core's own third-order term. The IF buffer is the coupling network and a follower transconductance.

The model bench (`model` in signoff/mixer.toml, `python3 -m metrolinear.model`) fits the parameters at each corner from runs of the blocks, through the netlists that signoff gives it (the drawn blocks extracted), then runs the model with the stimulus of the mixing and two-tone benches and an input-power sweep from -30 to +10 dBm, and the transistors with the mixing bench's stimulus. The single-tone runs, of the model and of the transistors, stop at 50 ns and are read over 30 to 50 ns, where their gain was within 0.003 dB of that over the mixing bench's 55 to 95 ns at every corner in the model bench's runs on commit 5b0af09 (extracted core). The two-tone run keeps the two-tone bench's record.

| Parameter | Taken from |
|---|---|
| g1, input conductance and capacitance | AC run of the transconductor at 2.4 GHz, drains held at the node A level |
| g2, g3, g5, current limit | DC sweep of the transconductor over +-0.3 V at the pins, VCM held at its rest level, fitted to ninth order over +-0.2 V |
| LO termination, commutation curve | DC sweep of the LO pins over at least +-0.7 V with 50 uA of differential DC current drawn from A and B |
| core output capacitance | AC run of the core without the IF buffer at 100 MHz, LO at balance |
| core output cubic b3 | transient of the whole mixer with its RF source at rest, LO running, and two differential current tones at A and B of the size that -15 dBm per tone gives |
| coupling network, follower | design values in model/mixer.va (1.95 pF, 4.2 kohm, 11.5 mS) |
| VCM and VLO levels | operating point |

The sources and sinks that drive the blocks in these fits are ideal, and no row judges a fit run alone. The gain is judged only as the model against the transistors. A fault in the coupling capacitors (tests/faults/coupling_capacitor.patch) moves the transistors and not the model, and the model_agreement row catches it.

## Use

The main job runs the mixing and two-tone benches at the typical corner and prints the gain and IIP3:

    make main

It writes the results table to build/signoff/main/spec/table.md and the run's output to build/signoff/main.log. `signoff sim` exits 1 when a row gives no value, a pending one included, so `python3 -m metrolinear.verdict` reads the output and the table and lets the job pass when every failed row is listed in `signoff/pending`. A failure of any other row, a crash, or a missing or unreadable table still fails it. The layout step writes the Magic and KLayout logs to build/layout and prints one line per block, or the end of the log if a tool fails.

The tests:

    make test

The sign-off command `signoff` is a tool that this project needs. It judges the benches at every corner against the locked limits; only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. `bash .ci/run` installs what it uses, runs the tests and the whole sign-off run, and prints the pending list.

`make build` draws mlm_transconductor and mlm_multiplier into build/layout with Magic (`make layout`) and reads every configuration. Longer runs are make targets whose results are committed:

| Target | What it runs | Result |
|---|---|---|
| `make budget` | the error budget at the three corners, on the schematic | doc/budget.md |
| `make crossings` | each block's shortest bench, and the mixer's gain and intercept, at the crossings of the specification's ranges | doc/crossings.md |
| `make mismatch` | the mixer's gain and intercept over 8 fixed-seed mismatch samples at slow_cold and at ss, 1.08 V, 85 C, against the limits and the design targets | doc/mismatch.md |
| `make branch` | the two-tone intercept of the whole mixer less that with MP's gate on the supply, at the three corners and at ss, 1.08 V, 85 C | doc/branch.md |
| `make pictures` | the layout pictures | doc/layout_*.png |
| `make datasheet` | every bench that a row uses at its corners, the model bench at tt, and the datasheet's curves (signoff/datasheet/datasheet.toml) at tt | doc/datasheet.md, doc/datasheet_*.png |

Other needs: ngspice 45, OpenVAF, Magic and KLayout with the IHP SG13G2 kit under `PDK_ROOT`, and Python 3 with the packages in `requirements.txt`.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block, and the top `mlm_mixer` (wiring only) |
| `benches/` | whole-mixer ngspice decks and their post script |
| `benches/blocks/` | the bias, IF buffer, transconductor and multiplier blocks' own decks |
| `layout/` | Magic Tcl scripts that draw the transconductor and the multiplier, and the KLayout scripts that finish their GDS and draw their pictures |
| `model/` | the Verilog-A model of the mixer |
| `metrolinear/` | spectrum and intercept code, the noise-figure formula, the error budget, the model bench and the datasheet generator |
| `signoff/` | the mixer's sign-off configuration with its locked limits, each drawn block's own analog configuration, the crossings, mismatch and datasheet configurations, and the pending list |
| `doc/` | the datasheet, the design review, the budget, the design notes and the layout pictures (made by `make pictures`) |

## Ports of mlm_mixer

| Port | Use |
|---|---|
| VDD, VSS | 1.08 to 1.32 V supply |
| RFP, RFN | RF input, terminated in 100 ohm to VCM |
| LOP, LON | LO input, 0 dBm differential, DC level from the termination's tap on VLO |
| IFP, IFN | IF output, into 5 kohm in parallel with 1 pF each |
| VCM | RF common mode (output, 20 pF on chip) |
| VLO | LO common mode (output, the LO termination's centre tap, which a DC-coupled LO source can ride on) |
