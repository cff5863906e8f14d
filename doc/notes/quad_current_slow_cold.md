# Quad current near zero at slow_cold

The own row quad_current (now port_current, see port_current_reading.md) asked that the least current of node A or B stay above a fifth of its mean under the two tones, so the quad never starves at the envelope peaks.

## Measurement on the extracted core

The drawn multiplier's switches are renumbered after extraction, but IA and IB are nets of the top cell. The two-tone bench therefore drives a copy of the top with 0 V sources between the transconductor and the multiplier, and the row reads the current through them. That current is the quad's plus the follower's plus the charging current of the port's capacitance, so it reads higher than the switches' channel current. On the schematic at tt, on the core before the LO termination was tuned, the port read 0.23 where the switches' own current read 0.07 (scratch run of the two-tone deck with both probed).

## Attempts on the present core

Each on the extracted blocks at slow_cold, scratch copies of the two-tone deck that `signoff sim signoff/mixer.toml twotone` wrote:

| Attempt | quad_current | IIP3 (dBm) |
|---|---|---|
| Core as kept (120 ohm LO termination, MN at 1.48 mA) | 0.163 | +6.72 |
| MN's current about 4 % higher (lift return resistor 16 um) | 0.166 | +6.61 |
| MP's current a third lower | 0.164 | +6.71 |

Cause, as first read: MN driven close to cut-off at the two-tone peaks at slow_cold. A later run showed this to be wrong (port_current_reading.md): at the trough MN still carries 0.29 of its mean, and the trough comes from node A's fall at the LO crossover through the port's capacitance. More MN current moves the node A window that MN and the switches both need. The row stays pending with its best figure, 0.166 at slow_cold. It reads 0.25 at tt and 0.36 at fast_hot.

The first cut and the first drawn core were tried three times before (0.0063, 0.076 and 0.08 at slow_cold, switch current on the schematic), on circuits that no longer exist.
