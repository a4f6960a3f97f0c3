# ibawave

ibawave is an inductorless low-noise amplifier for 100 to 900 MHz, delivered as hard IP on SKY130 for the sensing path of a cognitive-radio receiver. It runs from 1.8 V and is woken by its en pin for short bursts. A three-stage common-source core with resistive shunt feedback matches 50 ohm without inductors. Every stage is biased from a constant-gm beta multiplier whose resistor is made of the same res_high_po unit as the loads, so each stage gain is a ratio of like resistors rather than a product of process and temperature.

```
  en ---> lna_bias: enable buffer, pre timer, mirrors, vret1 and vret2 replicas, power-down switches
            ^ iref     | vbp1 vbp2 vbp3 vbnl vret1 vret2 pd pre preb   | vbnb
  lna_ref --+          v                                               v
  rfin --||-- in [ lna_core: M1 -> M2 -> M3, RF from y to in ] y --> [ lna_buffer ] rfout --||-- 50 ohm
        100 pF (off chip)                                                       1 nF (off chip)
```

## Results at the typical corner

All figures below are from the schematic, with every block as transistors, in the sign-off run `signoff run signoff/ibawave.toml` (the run recorded in its report, build/signoff/ibawave/report.json). The typical corner is tt, 1.8 V and 27 C.

| Figure | Limit | tt | Worst corner |
|---|---|---|---|
| S21, 100 to 900 MHz | at least 12 dB | 25.9 dB | 24.3 dB (ss) |
| S21 spread at 500 MHz | at most 3 dB | | 1.46 dB |
| S11, 100 to 900 MHz | at most -9 dB | -15.7 dB | -10.9 dB (ss) |
| Rollett K, 10 MHz to 10 GHz | above 1 | 2.74 | 2.74 (tt) |
| abs(Delta), 10 MHz to 10 GHz | below 1 | 0.26 | 0.35 (ss) |
| Noise figure, 200 to 900 MHz | at most 5 dB | 4.28 dB | 4.39 dB (ff) |
| Gain of a -30 dBm tone at 500 MHz, transient | at least 12 dB | 22.3 dB | 18.4 dB (ss) |
| Wake-up to within 0.5 dB | at most 250 ns | 212 ns | 270 ns (ss), not met |
| Active supply current | at most 12 mA | 10.0 mA | |
| Power-down supply current, ff and 85 C | at most 5 uA | | 0.97 uA |
| Reference start from zero current | at most 250 ns | 13 ns | 19 ns (ss) |

S21 under 16 mismatch samples at tt stays between 24.0 and 27.3 dB. The noise figure stretch of 4 dB at tt is missed (4.28 dB), and the behavioural model, with its IIP3 and its agreement row, is not built yet. Everything that is not met or not built stands in signoff/pending.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rfin | input | RF input, AC-coupled by 100 pF off chip from a 50 ohm source |
| rfout | output | RF output, AC-coupled by 1 nF off chip into 50 ohm |
| en | input | high to wake the amplifier, low to put it to sleep |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |

## Blocks

| Block | File | Function |
|---|---|---|
| lna_core | cir/lna_core.spice | three DC-coupled common-source stages, RF feedback, level-shift sink, gate-line bypass, sleep and pre switches |
| lna_buffer | cir/lna_buffer.spice | NMOS source follower in an isolated p-well, current sink, sleep divider |
| lna_ref | cir/lna_ref.spice | cascoded constant-gm beta multiplier with start-up |
| lna_bias | cir/lna_bias.spice | enable buffer, pre pulse timer, mirrors, vret replicas, power-down switches |
| ibawave | cir/ibawave.spice | the four blocks wired to the pins |

The netlists are hand-written, with the reason for each size beside the device. doc/ holds a note on each block, the design review table and the record of design failures.

## Building and checking

The project needs ngspice, the SKY130 kit under PDK_ROOT, Python 3 with venv, and the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository.

| Command | What it does |
|---|---|
| `make` | makes the virtual environment (.venv) and runs every bench of the whole amplifier at tt |
| `make check` | runs the measurement tests with pytest, then `signoff run` on every configuration in signoff/ |
| `make review` | prints the design review's figures at tt: operating point, in-to-y gain and lag, noise contributions, wake from a forced high state |
| `make blocks` | runs the block benches of lna_ref and lna_buffer alone at tt, ss and ff |

`make check` is the test command, and .ci/run calls it. The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. The whole check took about 1.5 minutes on this 8-core machine.

Single benches run while designing with `signoff sim signoff/ibawave.toml BENCH --corner tt`.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| sparam | benches/sparam.sp | s21_min_db, s21_500m_db, s11_max_db, k_min, delta_max, s11_900m_db, rezin_900m_ohm |
| noise | benches/noise.sp | nf_max_db from 200 to 900 MHz, referred to a 290 K source |
| wake | benches/wake.sp | wake_ns and tone_gain_db from the en-low state under a -30 dBm tone |
| rewake | benches/rewake.sp | the same after a 90 ns sleep |
| upset | benches/upset.sp | the tone's gain after a 0.6 V step at the source lifts in |
| supply | benches/supply.sp | idd_on_ma, and the off current 1, 10 and 100 us after en falls |
| startup | benches/startup.sp | ref_start_ns from a zero-current state, with iref_ua beside it |
| compression | benches/compression.sp | ip1db_dbm and ip1db_low_dbm, the input P1dB of a 500 MHz tone stepped upward from -50 dBm in the high and the low range, with the small-signal gain of each |
| range | benches/range.sp | range_step_db, the fall of S21 at 500 MHz from the high range to the low, and in the low range range_s21_db, range_s11_max_db, range_k_min, range_delta_max, range_nf_max_db and range_switch_ns, the slower settling of a -30 dBm tone after low_gain rises or falls |

No row judges the compression and range benches yet. Until the low range is built, low_gain changes nothing, so the compression bench prints the high range's figures for both ranges, and the range bench's post fails with the message that S21 does not step between the ranges.

The Python package ibawave reads what the decks write (Touchstone through scikit-rf, noise spectra, transient records) and prints the figures. Its tests are in tests/, with the inputs that the project writes in tests/cases/.
