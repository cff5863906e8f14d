# Singular operating point at the lift's inner node

After the intercept tuning the model bench failed at slow_cold: the DC sweep of the LO with 50 uA drawn from A and B printed "singular matrix" at the node between the two rppd strips of one branch lift resistor, and the bench takes that as a failed run. Starting each half of the sweep at balance, which had cured the same warning before, no longer helped. The first Newton step of the operating point lands where that inner node, joined only by the two strips and its wiring capacitance, has no conductance left.

Fix: each lift resistor is now drawn as one rppd strip, 0.5 um wide and 15 um long, which has the same number of squares as the former two 1 um by 15 um strips in series, so the lift has no inner node. The narrow strips' end pads are below the Metal2 area rule, so the layout script adds a larger pad at each end, and VDD returns over the strips on Metal2 because the VPG pin runs up the axis on Metal3.

The model bench then ran at slow_cold without the warning (model_agreement 0.60 dB, `signoff sim signoff/mixer.toml model --corner slow_cold`), and the whole mixer moved by under 0.01 dB in gain and IIP3 at the three corners (`signoff sim signoff/mixer.toml mixing twotone --samples 0`, extracted core). The transconductor's configuration passes DRC and LVS, and its layout fault is still caught.
