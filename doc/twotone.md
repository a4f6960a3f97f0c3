# Two-tone record

This record gives the third-order intercept of the whole amplifier on transistors, with two equal tones at 500 and 510 MHz in the high range. The specification's IIP3 row asks for at least -8 dBm as a stretch and judges it on the behavioural model. The transistor figure is a record beside that row. Its run is too long for CI, so it is made by `make twotone`.

## Bench

benches/twotone.sp holds the whole amplifier awake in the high range (en high, low_gain low), fed from a 50 ohm source through 100 pF and loaded by 1 nF and 50 ohm. The transient starts at the awake operating point, and the two tones are stepped through 4 levels (-50, -45, -40, -35 dBm per tone). The settled end of each level holds a whole number of periods of the 10 MHz spacing and is taken through a Hann window. In this run lna_core is extracted from its drawn layout (capacitance only) and the other four blocks are schematic transistors.

## Measurement

ibawave.twotone takes the output amplitude at 490, 500, 510 and 520 MHz at each level. The weaker output tone is set against the stronger third-order product, and each level gives IIP3 = Pin + (Pfund - PIM3)/2, where Pin is the available power of one tone. The figure is the mean over the levels. The measurement refuses a run in which IIP3 moves by more than 1 dB across the levels, in which the product's slope against the input is more than 0.3 away from 3, or in which a product lies less than 20 dB above the highest empty bin between the products.

## Results

This page is written by `python -m ibawave.twotone_record` from the run of `signoff sim benches/twotone/twotone.toml twotone model --corner tt,ss --samples 0 -j 2 --out build/signoff/twotone`, which `make twotone` starts.

| Corner | Conditions | IIP3, transistors | IM3 slope | IIP3 spread across the levels | IIP3, model |
|---|---|---|---|---|---|
| tt | 1.8 V, 27 C | -12.5 dBm | 3.02 | 0.18 dB | -10.9 dBm |
| ss | 1.62 V, -40 C, res high, cap high | -15.5 dBm | 3.02 | 0.30 dB | -14.3 dBm |

The lowest IIP3 on transistors is -15.5 dBm, at ss, 7.5 dB short of the stretch of -8 dBm, so the stretch is not met on transistors. The highest empty bin lies at least 58 dB below the products at every level, least at tt.

The levels, with the gain of the weaker tone and the stronger product against it:

| Input per tone | Gain, tt | IM3, tt | IIP3, tt | Gain, ss | IM3, ss | IIP3, ss |
|---|---|---|---|---|---|---|
| -50 dBm | 16.8 dB | -75.2 dBc | -12.4 dBm | 16.4 dB | -69.3 dBc | -15.4 dBm |
| -45 dBm | 16.8 dB | -65.2 dBc | -12.4 dBm | 16.4 dB | -59.3 dBc | -15.4 dBm |
| -40 dBm | 16.8 dB | -55.1 dBc | -12.5 dBm | 16.3 dB | -49.1 dBc | -15.4 dBm |
| -35 dBm | 16.7 dB | -44.8 dBc | -12.6 dBm | 16.2 dB | -38.7 dBc | -15.7 dBm |

![Output spectrum at tt](plots/twotone.png)

The plot shows the output spectrum near 500 MHz at tt at each level, in the windows that the measurement takes.
