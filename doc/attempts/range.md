# Low range attempts

The low range is selected by low_gain. Its rows ask for a step of 10 to 14 dB in S21 at 500 MHz, S11 of at most -9 dB, K above 1 and abs(Delta) below 1, at every corner. Each attempt was run with scratch S-parameter decks of both ranges on the schematic of the retargeted core (the same analysis as benches/range.sp), through the corner headers of `signoff sim`.

| Attempt | Change | tt step | ss step | ff step |
|---|---|---|---|---|
| 1 | shunts of 12 load units from in to vret0 and from n1 to vret1, transmission gates of 40 and 80 um | 2.2 dB | not run | not run |
| 2 | gates of 160 and 320 um, 16 and 24 units | 4.4 to 7.6 dB | not run | not run |
| 3 | a third shunt of 8 units from n2 to vret2, gates up to 320 and 640 um | 11.5 dB | 0.4 dB | 13.4 dB |
| 4 | shunts returned through NMOS capacitors to an NMOS switch at vss | about 4 dB, high range lost 9 dB | 3.6 dB | 4.2 dB |
| 5 | attempt 3 with smaller gates (240, 120 and 40 um NMOS) to keep S11 and the noise figure of the high range | 7.6 dB | 0.2 dB | 10.6 dB |
| 6 | PMOS switches alone, each with its body at its return, so that no body effect raises the threshold | 5.5 to 6.7 dB | 0.8 to 1.2 dB | 7.9 to 9.1 dB |
| 7 | on the core with the feedback capacitor: 24, 20 and 12 units with gates of 480, 400 and 120 um NMOS and twice that PMOS | 10.5 dB | 0.5 dB | 13.1 dB |

Attempt 7 is the present design; its step at tt and ff comes from the sign-off configuration's range bench. Every return sits at mid-rail, near 0.9 V at tt and 1.0 V at ss, so at ss with 1.62 V and -40 C neither half of a transmission gate has much more than a threshold of gate drive, and the low range does not switch in. A single-device run at ss and -40 C gave the PMOS at L = 0.15 um a threshold of 0.99 V with its body at its source, and the NMOS 0.78 V with its body at its source and 0.92 V with its body at vss, against 0.9 to 1.0 V of gate drive (attempt 6). Before the feedback capacitor, larger gates put enough capacitance on n1 and n2 to raise S11 above -9 dB at ss and the noise figure above 5 dB at ff (attempt 3); the feedback capacitor gave S11 the margin that attempt 7 spends. In attempt 4 the capacitors' junction and channel capacitance to the substrate kept the shunts partly in circuit when the switches were off. A shunt switched by a device whose source sits at a rail, with a MIM capacitor (whose plates have little capacitance to the substrate) as the DC block, is the next attempt.

## Switches at the rails

The low range was rebuilt so that no switch channel sits at a mid-rail node (ibawave architecture, Gain and match). Stage 1 is split into kept and steered unit pairs, the steered M1 and MP1 fingers are switched off at their sources by switches at vss and vdd, an active termination at in restores the match, and a stage-3 extension carries the larger source current. Each attempt below was run on the schematic with a scratch deck that takes the S-parameters of both ranges from 100 to 900 MHz at their own operating points, through the corner headers of `signoff sim`. The step is given at 100, 500 and 900 MHz.

| Attempt | Change | tt step | ss step | ff step |
|---|---|---|---|---|
| 8 | 12 of 74 unit pairs kept (the plan's sixth), termination of 19 units, stage-3 extension of 7 M3 fingers and 7 MP3 units | 9.8, 10.3, 10.5 dB | 9.7, 10.2, 10.5 dB | 9.9, 10.4, 10.6 dB |
| 9 | 10 unit pairs kept | 11.2, 11.7, 11.8 dB | 11.1, 11.6, 11.8 dB | 11.2, 11.8, 11.9 dB |
| 10 | 9 unit pairs kept | 12.0, 12.5, 12.6 dB | 11.9, 12.4, 12.5 dB | 12.0, 12.6, 12.7 dB |
| 11 | attempt 10 with MP1's source switch halved to 1200 um | 11.8, 12.3, 12.4 dB | 11.7, 12.2, 12.3 dB | 11.9, 12.5, 12.5 dB |

Attempt 10 is the present design. The step is flat to within 0.7 dB across the band at every corner, because the steered fingers take their share of stage 1's gain at every frequency and nothing in the low range returns to a replica. Over the supply and temperature range of the three corners the step spans 10.7 dB (ss, 1.98 V, -40 C) to 13.7 dB (ff, 1.62 V, 85 C), since the high range's loop gain still moves with the supply. Attempt 11 cost 0.2 dB of S21 and 3 % of stage 1's current in the high range for no gain in the step, and was reverted. P1dB in the low range with attempt 10 is -10.2 dBm at tt and -13.1 dBm at ss, and -13.1 dBm at worst over the supply and temperature range, from the compression bench on the schematic.

With attempt 10 the low range's operating point at ff, 1.98 V, -40 C was reached only through ngspice's transient fallback, which reads low_gain's first transient value and so solved the high range: the range bench then saw no step. The steered sources, left open by their switches, have no defined level, and the solver's gmin stepping did not converge there. The range bench now selects its range with a DC source of its own, so that an operating point from the fallback stands in the range selected, and the termination's open sources are pulled to the far rail by one-finger devices that are on only while their switches are off. A scratch run with the same pulls on the steered sources of the core converged at that crossing, but they are not in the drawn core. The fallback was later removed by nodesets that set the range's logic and its open sources at the levels of the range asked for (design review, row U4).

## The step at the crossings

At the crossings of the specification's ranges (doc/crossings.md) the step spread wider than the 10 to 14 dB window allows. The low range's loop gain is small, so its S21 follows the stage currents, and these follow the supply (design review, row U3). The attempts below were each run on the schematic in a scratch copy of the project with `signoff sim benches/crossings/crossings.toml range --corner ss_cold_low_passives,ff_hot_high_passives --schematic --samples 0`, which puts the passives at each extreme against the transistors at the other, with the supply and temperature points. The largest step across the band fell at ss with low passives, 85 C and 1.62 V, and the smallest at ff with high passives, -40 C and 1.98 V, in every attempt.

| Attempt | Change | Largest step | Smallest step | Span |
|---|---|---|---|---|
| base | attempt 10 on the core with R2 of ten units | 14.87 dB | 10.56 dB | 4.31 dB |
| 12 | R2 of nine units, for the drawn core's gain at ff (design review, row W3) | 14.48 dB | 10.17 dB | 4.31 dB |
| 13 | attempt 12 with 10 unit pairs kept | 13.53 dB | 9.45 dB | 4.08 dB |
| 14 | attempt 12 with a stage-3 extension of 14 fingers and 14 units | 13.45 dB | 8.99 dB | 4.46 dB |
| 15 | attempt 12 with 10 unit pairs kept and an extension of 4 | 14.16 dB | 10.14 dB | 4.02 dB |
| 16 | attempt 12 with 11 unit pairs kept and an extension of 4 | 13.31 dB | 9.49 dB | 3.82 dB |

Attempt 12 is the present design. Each further kept pair lowers both ends, the largest step by about 0.2 dB more than the smallest, while the extension moves both ends by nearly the same amount. A smaller extension only brings the smallest step back up, and attempts 15 and 16 narrow the span by up to 0.5 dB. Attempt 16 alone brings the span under the window's 4 dB, but its smallest step falls below 10 dB, and the drawn core adds about 0.6 dB to the span on the schematic's: the extracted crossings run before attempt 12 gave 15.41 and 10.50 dB against the base's 14.87 and 10.56 dB. The two smaller extensions also cost P1dB in the low range, -14.00 dBm in attempt 15 and -14.34 dBm in attempt 16 at worst at ss over the supply and temperature range, against -15 dBm. No change to the split of stage 1 alone holds the step inside the window at every crossing while the stage currents move with the supply, so the row stays on signoff/pending until they are held (ibawave architecture, DC design).

With the stage currents held against the supply (design review, row U3), make crossings on the extracted core gives a largest step of 15.43 dB at ss with low passives, 85 C and 1.62 V and a smallest of 10.7 dB at -40 C and 1.98 V with high passives, a span of 4.7 dB (doc/crossings.md). The span at the crossings comes from the process and the passives against the temperature, which the error amplifiers do not hold, so no attempt was made on this revision and the row stays on signoff/pending with attempt 16's span as its best figure.
