# Crossings

Before the corners count as closed, the benches run once outside CI at the crossings of the specification's ranges: slow and cold with low passives, fast and hot at 1.62 V, fast and hot with high passives, and slow and cold at 1.98 V. benches/crossings/crossings.toml adds these four corners to the sign-off configuration. The table below was written by ibawave.results from one run of `signoff sim benches/crossings/crossings.toml sparam noise wake rewake startup supply range compression upset --corner ss_cold_low_passives,ff_hot_low_supply,ff_hot_high_passives,ss_cold_high_supply --samples 0`, with lna_core extracted from its drawn layout and the other blocks as schematic transistors; `make crossings` repeats that run and rewrites the table. That run was made on the previous revision, before the low range was rebuilt at the rails, and has not been repeated on this one. The rows of the active current are set at tt alone and are printed here for reference.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low_passives | ss | 1.62 V | -40 C | low |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ff_hot_high_passives | ff | 1.98 V | 85 C | high |
| ss_cold_high_supply | ss | 1.98 V | -40 C | high |

<!-- crossings -->
| Figure | ss_cold_low_passives | ff_hot_low_supply | ff_hot_high_passives | ss_cold_high_supply |
|---|---|---|---|---|
| S21, 100 to 900 MHz, high range | 14.9 dB | 14 dB | 16 dB | 16.5 dB |
| S11, 100 to 900 MHz, high range | -12.8 dB | -10.7 dB | -15 dB | -9.82 dB |
| Rollett K, 10 MHz to 10 GHz | 5.5 | 6.07 | 4.6 | 4.26 |
| abs(Delta), 10 MHz to 10 GHz | 0.296 | 0.262 | 0.264 | 0.305 |
| Noise figure, 200 to 900 MHz | 4.02 dB | 5.27 dB | 4.33 dB | 3.39 dB |
| Gain of a -30 dBm tone at 500 MHz, transient | 15.7 dB | 15.1 dB | 17.7 dB | 17.9 dB |
| Wake-up to within 0.5 dB | 137 ns | 78.9 ns | 151 ns | 163 ns |
| Wake-up after a 90 ns sleep | 114 ns | 94.8 ns | 143 ns | 150 ns |
| Tone gain after a 0.6 V step at the input | 15.7 dB | 15.1 dB | 17.7 dB | 17.9 dB |
| Input P1dB at 500 MHz, high range | -22.4 dBm | -20.9 dBm | -21.2 dBm | -23.7 dBm |
| Input P1dB at 500 MHz, low range | -22.3 dBm | -13.5 dBm | -13.5 dBm | -16.1 dBm |
| Active supply current, high range | 11.3 mA | 14.5 mA | 12.3 mA | 8.96 mA |
| Active supply current, low range | 11.3 mA | 14.5 mA | 12.3 mA | 8.96 mA |
| Power-down supply current, ff and 85 C | 0.165 uA | 0.56 uA | 1.08 uA | 0.337 uA |
| Reference start from zero current | 81.5 ns | 72.2 ns | 131 ns | 147 ns |
<!-- end crossings -->

## Misses

- The noise figure is 5.27 dB at 900 MHz at ff, 1.62 V and 85 C, over the 5 dB of the specification's row; it was 5.10 dB on the schematic before the core was drawn. At 1.62 V and 85 C the core's PMOS sources run nearer triode and S21 at 500 MHz falls to 15.2 dB, so the later stages' noise refers to the input through less gain. It is listed in signoff/pending.
- The low range does not switch in at ss, 1.62 V and -40 C with low passives, for the reason given in doc/attempts/range.md. At ss with 1.98 V it switches and meets its rows.
- S11 is -9.82 dB at ss, 1.98 V and -40 C, where the loop gain is highest; it meets the -9 dB row with little margin.

## Mended on the way

The first run of the crossings, before the feedback capacitor across RF, found Rollett K of 0.71 at 1.9 GHz at ss, 1.98 V and -40 C. At 1.98 V the core's PMOS sources, at L = 0.18 um, carry about 20 % more current than at 1.62 V through channel-length modulation, and the loop gain rose with them. A capacitor of about 0.13 pF across RF adds phase lead in the loop and replaced the input damping network (doc/design_notes.md). It was raised to 0.29 pF when the core was drawn, and K is now above 4 at every corner and crossing.
