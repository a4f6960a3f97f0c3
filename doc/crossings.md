# Crossings

Before the corners count as closed, the benches run once outside CI at the crossings of the specification's ranges: slow and cold with low passives, fast and hot at 1.62 V, fast and hot with high passives, and slow and cold at 1.98 V. benches/crossings/crossings.toml adds these four corners to the sign-off configuration. The table below was written by ibawave.results from one run of `signoff sim benches/crossings/crossings.toml sparam noise wake rewake startup supply range compression upset --corner ss_cold_low_passives,ff_hot_low_supply,ff_hot_high_passives,ss_cold_high_supply --samples 0` on the schematic; `make crossings` repeats that run and rewrites the table. The rows of the active current are set at tt alone and are printed here for reference.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low_passives | ss | 1.62 V | -40 C | low |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ff_hot_high_passives | ff | 1.98 V | 85 C | high |
| ss_cold_high_supply | ss | 1.98 V | -40 C | high |

<!-- crossings -->
| Figure | ss_cold_low_passives | ff_hot_low_supply | ff_hot_high_passives | ss_cold_high_supply |
|---|---|---|---|---|
| S21, 100 to 900 MHz, high range | 16.4 dB | 15.5 dB | 18.5 dB | 19.1 dB |
| S11, 100 to 900 MHz, high range | -12.2 dB | -13.3 dB | -14.7 dB | -9.23 dB |
| Rollett K, 10 MHz to 10 GHz | 3.64 | 4.33 | 3.61 | 3.04 |
| abs(Delta), 10 MHz to 10 GHz | 0.269 | 0.23 | 0.242 | 0.29 |
| Noise figure, 200 to 900 MHz | 3.92 dB | 5.1 dB | 4.2 dB | 3.28 dB |
| Gain of a -30 dBm tone at 500 MHz, transient | 16.3 dB | 15.7 dB | 18.9 dB | 19 dB |
| Wake-up to within 0.5 dB | 133 ns | 78.4 ns | 150 ns | 161 ns |
| Wake-up after a 90 ns sleep | 113 ns | 94 ns | 139 ns | 148 ns |
| Tone gain after a 0.6 V step at the input | 16.3 dB | 15.7 dB | 18.9 dB | 19 dB |
| Input P1dB at 500 MHz, high range | -22.5 dBm | -20.9 dBm | -21.3 dBm | -24 dBm |
| Input P1dB at 500 MHz, low range | -22.3 dBm | -13.7 dBm | -13.5 dBm | -16.3 dBm |
| Active supply current, high range | 11.3 mA | 14.4 mA | 12.3 mA | 9.01 mA |
| Active supply current, low range | 11.3 mA | 14.5 mA | 12.3 mA | 9.01 mA |
| Power-down supply current, ff and 85 C | 0.164 uA | 0.557 uA | 1.08 uA | 0.339 uA |
| Reference start from zero current | 81 ns | 71.8 ns | 131 ns | 146 ns |
<!-- end crossings -->

## Misses

- The noise figure is 5.10 dB at 900 MHz at ff, 1.62 V and 85 C, over the 5 dB of the specification's row. At 1.62 V and 85 C the core's PMOS sources run nearer triode and S21 falls to 15.8 dB, so the later stages' noise refers to the input through less gain. It is listed in signoff/pending.
- The low range does not switch in at ss, 1.62 V and -40 C with low passives, for the reason given in doc/attempts/range.md. At ss with 1.98 V it switches and meets its rows.
- S11 is -9.23 dB at ss, 1.98 V and -40 C, where the loop gain is highest; it meets the -9 dB row with little margin.

## Mended on the way

The first run of the crossings, before the feedback capacitor across RF, found Rollett K of 0.71 at 1.9 GHz at ss, 1.98 V and -40 C. At 1.98 V the core's PMOS sources, at L = 0.18 um, carry about 20 % more current than at 1.62 V through channel-length modulation, and the loop gain rose with them. A capacitor of about 0.13 pF across RF adds phase lead in the loop and replaced the input damping network; K is now above 3 at every corner and crossing (doc/design_notes.md).
