# lna_range

lna_range holds the low range's switched shunts. It stays outside the drawn core, so the range can change without redrawing it. The netlist is hand-written in cir/lna_range.spice.

## Ports

| Port | Function |
|---|---|
| vdd, vss | supply, and the bodies of the switches |
| in | the core's input |
| n1, n2 | stage 1 and stage 2 outputs of the core |
| vret0, vret1, vret2 | return replicas at the levels of in, n1 and n2, from lna_bias |
| lg, lgb | range select and its complement, from lna_bias |

## Design

Each shunt is a group of load units in parallel from its node to a transmission gate, whose other side is the return replica at the node's own DC level. No shunt carries DC, so no node moves when the range changes and the loop does not have to settle again. RF and the level shift are the same in both ranges.

| Shunt | Units | Gate, NMOS and PMOS | Purpose |
|---|---|---|---|
| in to vret0 | 24 (42 ohm) | 480 and 960 um | takes over the input match when the loop gain drops |
| n1 to vret1 | 20 (50 ohm) | 400 and 800 um | cuts stage 1's gain, which sets most of the step |
| n2 to vret2 | 12 (84 ohm) | 120 and 240 um | the rest of the step |

The gates' on resistance adds to the shunts', and their capacitance loads n1 and n2 in the high range, where the feedback capacitor across RF leaves S11 enough margin (-13.1 dB worst in the sign-off run). lna_bias holds lg low during pre, so every wake starts in the high range.

## Limits

Every return sits near 0.9 V at tt and 1.0 V at ss. At ss with 1.62 V and -40 C neither half of a gate has much more than a threshold of gate drive, and the low range does not switch in: the step is 0.5 dB. doc/attempts/range.md records the attempts and the device thresholds. At tt and ff, and at ss with 1.98 V, the range meets its rows.
