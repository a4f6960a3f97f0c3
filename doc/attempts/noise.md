# Noise figure at the hot, low-supply crossing

The specification's noise row asks for at most 5 dB from 200 to 900 MHz. It is met at the three sign-off corners (4.56 dB at ff, in the README's run), and missed at one crossing outside them: ff, 1.62 V, 85 C with low passives. Each attempt below was run on the drawn core, extracted, with `signoff sim benches/crossings/crossings.toml noise --corner ff_hot_low_supply --samples 0`, after the change was made in both cir/lna_core.spice and layout/lna_core.py and the core redrawn.

| Attempt | Change | NF at 200 MHz | NF at 900 MHz | Kept |
|---|---|---|---|---|
| 1 | feedback capacitor 10 by 10 um, about 0.2 pF | 5.02 dB | 5.33 dB | no |
| 2 | feedback capacitor 12 by 12 um, about 0.29 pF (the design) | 5.01 dB | 5.27 dB | yes |
| 3 | feedback capacitor 15 by 15 um, about 0.45 pF | 5.01 dB | 5.22 dB | no, it costs S21 (at 14 by 14 um on an earlier drawing, S21 at 500 MHz at ss was 0.75 dB below its figure at 11 by 11 um) |

The device contributions at this crossing, from a scratch configuration that adds benches/review/contributions.sp to benches/crossings/crossings.toml and grouped by the extracted core's devices, show why the feedback capacitor cannot close the gap. At 200 MHz F - 1 is 2.17, of which M1 takes 0.63, MP1 0.29, M2 0.26, RF 0.24 and the buffer 0.15. The noise figure is already 5.01 dB there, where the capacitor has no effect. At 85 C and 1.62 V the stage currents fall and the later stages' noise refers to the input through less gain. A larger M1 current is the remaining lever, and the active supply current row leaves 0.4 mA for it at tt (11.6 mA against 12 mA), which by scaling M1's share with its gm would take about 0.05 dB off. Later, R2 was cut to nine units for the drawn core's gain at ff (design review, row W3), which raises stage 2's gain. make crossings on that core gives 5.13 dB at 200 MHz and 4.93 dB at 900 MHz at this crossing, the best figure so far, and the crossing stays in signoff/pending.

With the stage currents held against the supply (design review, row U3) the row is met at this crossing: make crossings on the extracted core gives 4.92 dB at ff, 85 C and 1.62 V with low passives, and 4.97 dB at worst over the crossings and their supply and temperature points, at ss with low passives, 85 C and 1.62 V (doc/crossings.md). The row left signoff/pending.
