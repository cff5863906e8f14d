# Commutation curve of the model

The first model took the core's transresistance against the differential LO pin voltage as t_max tanh(v / v_switch). On the schematic at tt the fit left 4.4 % of t_max rms, more than the 3 % that the model bench accepts, so the bench stopped.

The swept curve is not a tanh. It runs nearly straight from -0.2 to +0.2 V, turns over sharply near 0.25 V, where one switch of each pair cuts off, and then creeps from 217 to 224 ohm as node A rises. A tanh rounds the knee and overshoots the tail.

The model now uses t_max x / (1 + |x|^n)^(1/n), with x = (v - v_offset) / v_switch and the sharpness n fitted beside t_max and v_switch. On the same sweep it leaves 1.4 % rms with n = 10.9. Weighted by a 0.447 V LO sine, which is what the conversion gain sees, the fundamental of the fitted curve is within 0.02 dB of the swept one (tanh was 0.09 dB off).

Figures are from `signoff sim signoff/mixer.toml model --corner tt --schematic`.
