# ibawave

ibawave is an inductorless low-noise amplifier for 100 to 900 MHz, delivered as hard IP on SKY130 for the sensing path of a cognitive-radio receiver. It runs from 1.8 V and is woken by its en pin for short bursts. A three-stage common-source core with resistive shunt feedback matches 50 ohm without inductors. Every stage is biased from a constant-gm beta multiplier whose resistor is made of the same res_high_po unit as the loads, so each stage gain is a ratio of like resistors rather than a product of process and temperature. Error amplifiers hold the drains of the PMOS masters at the levels of their slaves' drains, so the stage currents hold as the supply moves. A second gain range, about 12 dB lower for strong-signal bands, is selected by the low_gain pin. It switches most of the first stage off at its sources and an active termination on at the input, with every switch at a rail.

```
  en, low_gain --> lna_bias: enable buffer, pre timer, mirrors, replicas, range select, switches
                      ^ iref    | vbp1 vbp2 vbp3 vbnl vret1 vret2 vyp pd pre lg lgb   | vbnb
  lna_ref ------------+         v                                                      v
  rfin --||-- in [ lna_core: M1 -> M2 -> M3, RF and Cf from y to in ] y, n2 --> [ lna_buffer ] rfout --||-- 50 ohm
        100 pF    |   (off chip)                                                         1 nF (off chip)
                  +-- [ lna_range: active termination at in, switched at the rails by lg ]
```

## Results

The first table below is written by ibawave.datasheet, which also writes the datasheet, doc/datasheet.md, with its plots from the same run (`make datasheet`, or `make results`). It picks the worst corner of each row with ibawave.worst. `make results` then writes the second table with ibawave.results. Each table names the run that made it. Every figure is from the whole amplifier with lna_core extracted from its drawn layout (capacitance only) and the other four blocks as schematic transistors. The run's values.csv marks each row "schematic", because four blocks are not drawn; the core in each run's cells.spice is the extracted one. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C, low).

<!-- results -->
From `signoff run signoff/ibawave.toml` (build/signoff/ibawave/spec/values.csv):

| Figure | tt | Worst corner |
|---|---|---|
| S21, 100 to 900 MHz, high range | 16.1 dB | 15.6 dB (ff) |
| S11, 100 to 900 MHz, high range | -14.3 dB | -11 dB (ss) |
| Rollett K, 10 MHz to 10 GHz | 2.47 | 1.93 (ss) |
| abs(Delta), 10 MHz to 10 GHz | 0.295 | 0.323 (ss) |
| Noise figure, 200 to 900 MHz | 4.04 dB | 4.75 dB (ff) |
| Gain of a -30 dBm tone at 500 MHz, transient | 17.1 dB | 16.4 dB (ff) |
| Wake-up to within 0.5 dB | 96.4 ns | 131 ns (ss) |
| Wake-up after a 90 ns sleep | 96.4 ns | 130 ns (ss) |
| Tone gain after a 0.6 V step at the input | 17.1 dB | 16.4 dB (ff) |
| Input P1dB at 500 MHz, high range | -21.8 dBm | -24.2 dBm (ss) |
| Input P1dB at 500 MHz, low range | -10.6 dBm | -14 dBm (ss) |
| S21 step between the ranges at 500 MHz | 12.3 dB | 11.8 dB (ss) |
| Smallest range step, 100 to 900 MHz | 11.8 dB | 11 dB (ss) |
| Largest range step, 100 to 900 MHz | 12.9 dB | 13.1 dB (ff) |
| S11, 100 to 900 MHz, low range | -16.5 dB | -15.7 dB (ss) |
| Rollett K, low range | 19.7 | 17.7 (ss) |
| abs(Delta), low range | 0.276 | 0.3 (ss) |
| Tone settled after a low_gain edge | 24.2 ns | 39.2 ns (ss) |
| Active supply current, high range | 11.7 mA | 11.7 mA (tt) |
| Active supply current, low range | 8.72 mA | 8.72 mA (tt) |
| Power-down supply current, ff and 85 C | | 1.36 uA (ff) |
| Reference start from zero current | 108 ns | 132 ns (ss) |
| Model S21 at 500 MHz against the transistors, size of the error | 0.05 dB | 0.0552 dB (ss) |
| IIP3 from the model, tones at 500 and 510 MHz | -9.13 dBm | -12.2 dBm (ss) |
| Overshoot of vbp1's loop, high range | 0.243 % | 0.27 % (ff) |
| Overshoot of vbp2's loop, high range | 0.0428 % | 0.0833 % (ss) |
| Overshoot of vbp3m's loop, high range | 9.83 % | 10.6 % (ss) |
| Overshoot of vbp1's loop, low range | 0.242 % | 0.252 % (ff) |
| Overshoot of vbp2's loop, low range | 0.013 % | 0.05 % (ss) |
| Overshoot of vbp3m's loop, low range | 9.81 % | 10.6 % (ss) |
<!-- end results -->

The first table holds the range rows at their worst corner. The low range at tt and ff, from `signoff sim signoff/ibawave.toml range --corner tt,ff --samples 0`:

<!-- low_range -->
| Figure | Budget | tt | ff |
|---|---|---|---|
| S21 step between the ranges at 500 MHz | 10 to 14 dB | 12.3 dB | 12.7 dB |
| Smallest range step, 100 to 900 MHz | at least 10 dB | 11.8 dB | 12.4 dB |
| Largest range step, 100 to 900 MHz | at most 14 dB | 12.9 dB | 13.1 dB |
| S11, 100 to 900 MHz, low range | at most -10 dB | -16.5 dB | -17.9 dB |
| Rollett K, low range | at least 2 | 19.7 | 22.5 |
| abs(Delta), low range | at most 0.5 | 0.276 | 0.266 |
| Tone settled after a low_gain edge |  | 24.2 ns | 11.4 ns |
| S21 step at 500 MHz, over supply and temperature | 10 to 14 dB | 11.6 dB (temp=-40 vdd=1.98) | 11.8 dB (temp=-40 vdd=1.98) |
| Smallest range step, over supply and temperature | at least 10 dB | 11 dB (temp=-40 vdd=1.98) | 11.4 dB (temp=-40 vdd=1.98) |
| Largest range step, over supply and temperature | at most 14 dB | 13.3 dB (temp=85 vdd=1.62) | 13.3 dB (temp=85 vdd=1.62) |
| S11, low range, over supply and temperature | at most -10 dB | -14.4 dB (temp=85 vdd=1.62) | -16 dB (temp=-40 vdd=1.98) |
| Rollett K, low range, over supply and temperature | at least 2 | 19.2 (temp=85 vdd=1.98) | 22.5 (temp=85 vdd=1.98) |
| abs(Delta), low range, over supply and temperature | at most 0.5 | 0.28 (temp=85 vdd=1.62) | 0.285 (temp=-40 vdd=1.98) |
| Tone settled after a low_gain edge, over supply and temperature |  | 30.3 ns (temp=-40 vdd=1.62) | 23.1 ns (temp=-40 vdd=1.62) |
<!-- end low_range -->

The datasheet, doc/datasheet.md, gives every row of the same run, the mismatch rows under 16 samples at tt and the spread goal among them. That run ends in SIGNOFF PASS: every row of the specification and every own row is met at every corner, and the band rows (S21, S11, the noise figure, K and abs(Delta)) and the range rows also at 1.62 and 1.98 V and -40 and 85 C at each corner. Over those points S11 is -9.70 dB at worst (ss, 1.98 V, -40 C), the noise figure 4.90 dB (ff, 1.62 V, 85 C), K 1.72 and S21 14.96 dB. The error amplifiers hold each stage current within 4.6 % between 1.62 and 1.98 V (benches/review/stages.sp, `make review`), and each amplifier's loop is a row of its own. The chain model agrees with the transistors on S21 at 500 MHz at every corner (row model_agree, doc/model.md). The two stretch rows are printed and missed: the noise figure at tt is 4.04 dB against 4 dB, and IIP3 on the model is -9.13 dBm at tt against -8 dBm. What is not met stands in signoff/pending with its reason: the two stretch rows, the low range's step at crossings of the specification's ranges outside the sign-off corners (doc/crossings.md), and the time of the fresh-clone CI. Every bench of the run reaches its operating point without ngspice's transient fallback (design review, row U4). Outside CI, the spread of S21 at 500 MHz over the sign-off corners, the crossings of passives against transistors and the whole supply and temperature range is the goal of benches/crossings/spread.toml, and it is met (doc/crossings.md).

From `signoff run signoff/lna_core.toml`, the drawn core alone passes Magic's and KLayout's DRC and netgen's LVS, its area is 25068 um2, and the layout fault is caught by lvs. The gain from in to y at 500 MHz on its extracted netlist is 20.3 dB at tt, 22.2 dB at ss and 18.2 dB at ff against the 18 dB of row core_gain, and that run ends in SIGNOFF PASS.

## Pins

| Pin | Direction | Voltage range | Function |
|---|---|---|---|
| rfin | input | 0 to vdd, sits near 0.9 V | RF input, AC-coupled by 100 pF off chip from a 50 ohm source |
| rfout | output | 0 to vdd, sits near 0.3 V | RF output, AC-coupled by 1 nF off chip into 50 ohm |
| en | input | 0 to vdd, high above 1.2 V, low below 0.5 V | high to wake the amplifier, low to put it to sleep |
| low_gain | input | 0 to vdd, high above 1.2 V, low below 0.5 V | high for the low range, low for the high range; the high range is held during the wake pulse |
| vdd | supply | 1.62 to 1.98 V | supply |
| vss | supply | 0 V | ground |

The logic levels leave 0.2 V beyond the switching points of the two inputs, which `make blocks` (bench lna_bias_levels, benches/block/lna_bias_levels.sp) puts at 0.74 to 0.98 V for en and 0.70 to 0.86 V for low_gain across ss at 1.62 V, tt and ff at 1.98 V. No sign-off bench drives en or low_gain between the rails.

## Blocks

| Block | File | Function |
|---|---|---|
| lna_core | cir/lna_core.spice, drawn by layout/lna_core.py | three DC-coupled common-source stages with PMOS transconductors in stages 1 and 2, stage 1 split into kept and steered units with source switches at the rails, a switched stage-3 extension, RF and Cf feedback, level-shift sink, gate-line bypass, sleep, pre and y hold switches |
| lna_range | cir/lna_range.spice | the low range's active termination at in: a diode of NMOS units fed by PMOS units of MP1's shape, each switched at a rail |
| lna_buffer | cir/lna_buffer.spice | NMOS source follower in an isolated p-well, sink driven in antiphase from n2, sleep divider |
| lna_ref | cir/lna_ref.spice | cascoded constant-gm beta multiplier with start-up |
| lna_bias | cir/lna_bias.spice | enable buffer, pre pulse timer, PMOS masters held by error amplifiers, line filter, return and y replicas with their pre boosts, range select, power-down switches |
| ibawave | cir/ibawave.spice | the five blocks wired to the pins |

The netlists are hand-written, with the reason for each size beside the device. lna_core is drawn by a klayout.db script; its floorplan, matching and extracted wiring are in doc/lna_core.md. doc/ holds a note on each block, the design review table, the record of design failures and the attempts on rows that took several.

## Building and checking

The project needs ngspice, Magic, Netgen, the SKY130 kit under PDK_ROOT, Python 3 with venv, a Python with KLayout's klayout module (PYTHON_EXE, python3 when it is unset), and the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository.

| Command | What it does |
|---|---|
| `make` | makes the virtual environment (.venv), draws the core, and runs every bench of the whole amplifier at tt on the schematic core |
| `make gds` | draws the core into build/gds/lna_core.gds with layout/lna_core.py |
| `make check` | runs the measurement tests with pytest, draws the core, then runs `signoff run` on every configuration in signoff/ |
| `make layout-picture` | draws the core and writes its picture, doc/plots/lna_core_layout.png, with layout/picture.py |
| `make review` | prints the design review's figures at tt, which are the operating point, the in-to-y gain and lag, the capacitors at their bias, the noise contributions and the wake from a forced high state, and at tt, ss and ff each stage current and the supply current at 1.62 and 1.98 V, and how far g1, g2, in, y and the bias lines sit from their awake levels when pre ends and 50 and 100 ns later |
| `make blocks` | runs the block benches of lna_ref and lna_buffer alone at tt, ss and ff, and the switching points of en and low_gain in lna_bias |
| `make datasheet` | writes doc/datasheet.md, its plots in doc/plots/ and the first results table above from the last `make check` run (RUN and RUN_COMMAND name another) |
| `make results` | does what `make datasheet` does, then writes the low range's table above after a range run at tt and ff, and the core's wiring table in doc/lna_core.md |
| `make crossings` | runs the benches at the crossings of the specification's ranges, judges the spread of S21 at 500 MHz over the corners and crossings with benches/crossings/spread.toml, and writes doc/crossings.md |
| `make twotone` | runs the two-tone bench at tt and ss and writes doc/twotone.md and its plot, doc/plots/twotone.png |

`make check` is the test command, and .ci/run calls it. The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. The last whole .ci/run took 84 minutes on this 8-core machine in a fresh clone, over the 70 minutes that the project allows itself; a crossings run shared the machine for its last 38 minutes. `signoff run signoff/ibawave.toml` took nearly all of it, 70 minutes for the rows and 9 for the faults, most of it the transients on the extracted core, and `signoff run signoff/lna_core.toml` under a minute.

In a fresh clone `make venv` must come first, because the benches' posts run in .venv. Single benches then run while designing with `signoff sim signoff/ibawave.toml BENCH --corner tt`.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| sparam | benches/sparam.sp | s21_min_db, s21_500m_db, s11_max_db, k_min, delta_max, s11_900m_db, rezin_900m_ohm |
| noise | benches/noise.sp | nf_max_db from 200 to 900 MHz, referred to a 290 K source |
| wake | benches/wake.sp | wake_ns and tone_gain_db from the en-low state under a -30 dBm tone, and pre_ns, the end of the wake pulse; wake_low_ns and tone_gain_low_db the same with low_gain high |
| rewake | benches/rewake.sp | the same after a 90 ns sleep, in both ranges (rewake_ns, rewake_low_ns) |
| upset | benches/upset.sp | the tone's gain after a 0.6 V step at the source lifts in |
| supply | benches/supply.sp | idd_on_ma and idd_on_low_ma in the two ranges, and the off current 1, 10 and 100 us after en falls |
| startup | benches/startup.sp | ref_start_ns from a zero-current state, which the kick at the end of the wake pulse sets, ref_settle_ns, the reference's own settling before that, and iref_ua |
| compression | benches/compression.sp | ip1db_dbm and ip1db_low_dbm, the input P1dB of a 500 MHz tone stepped upward from -50 dBm in the high and the low range, with the small-signal gain of each |
| core | benches/core.sp | gain_in_y_db, the gain from in to y at 500 MHz, and buffer_db, the buffer's gain from y into 50 ohm |
| model | ibawave.characterise (a command bench) | s21_error_db, the size of the difference between the chain model's S21 at 500 MHz and the whole chain's on transistors, iip3_dbm from the model with tones at 500 and 510 MHz, and the model's S21, S11, noise figure and P1dB in both ranges with its named core parameters (doc/model.md) |
| compression_low | benches/compression_low.sp | ip1db_low_dbm alone, for the low range's rows over supply and temperature at half the compression bench's time |
| range | benches/range.sp | range_step_db, the fall of S21 at 500 MHz from the high range to the low, the fall at 100 and 900 MHz and its smallest and largest from 100 to 900 MHz (range_step_100m_db, range_step_900m_db, range_step_min_db, range_step_max_db), and in the low range range_s21_db, range_s11_max_db, range_k_min, range_delta_max, range_nf_max_db and range_switch_ns, the slower settling of a -30 dBm tone after low_gain rises or falls |
| twotone | benches/twotone.sp | iip3_dbm, the input third-order intercept of two tones at 500 and 510 MHz in the high range, with iip3_spread_db and im3_slope across the levels, im3_dbc at the top level (im3_tone_dbm), twotone_gain_db and floor_dbc; outside CI, in benches/twotone/twotone.toml |
| loops | benches/loops.sp | loop1_overshoot_pct, loop2_overshoot_pct and loop3_overshoot_pct, the overshoot of vbp1, vbp2 and vbp3m past their final values in percent of the step, after a small current step into the drain of the master that each error amplifier holds, and loop1_low_overshoot_pct, loop2_low_overshoot_pct and loop3_low_overshoot_pct the same in the low range |

signoff/lna_core.toml holds the drawn core alone, with Magic's and KLayout's DRC, netgen's LVS against cir/lna_core.spice, extraction of capacitance only, the core's area, and one row from the core bench. That bench holds lna_core among its bias, termination and buffer as transistors, in the high range, fed through 100 pF from a 50 ohm source. Its row, core_gain, asks of the gain from in to y what an S21 of 14 dB at every corner needs (ibawave architecture, Gain and match) once the buffer's loss from y into 50 ohm is added, and gives its reason in the configuration.

The compression bench steps the tone inside one transient for each range, because a fresh start at each level would measure the 1 nF's recovery instead of the compression.

The two-tone bench steps its tones through four levels in one transient in the same way. Its run takes about 6 minutes a corner, so it stays outside CI, and `make twotone` records the transistors' IIP3 beside the specification's row on the model in doc/twotone.md.

The Python package ibawave reads what the decks write (Touchstone through scikit-rf, noise spectra, transient records) and prints the figures. Its tests are in tests/, with the inputs that the project writes in tests/cases/.
