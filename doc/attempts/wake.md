# Wake-up attempts

The wake row asks for the 500 MHz tone to be within 0.5 dB of its settled amplitude no later than 250 ns after en rises, at every corner. Each attempt below was run with `signoff sim signoff/ibawave.toml wake --corner C` (and rewake) on the schematic, in a scratch copy of the project with the change named.

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 1 | first cut: NMOS switch across rg1, 10 kohm filters on the PMOS lines, y free during pre; run with a behavioural stand-in for lna_ref and a bare 30-finger follower, before those blocks were done | 261 ns | not run | not run |
| 2 | transmission gate across rg1, line filters removed, y held low during pre, wide NMOS switch from in to n1, follower and sink at 40 fingers | 172 ns | 625 ns | 137 ns |
| 3 | attempt 2 with a switch from in to vret1 during pre and a shorter timer | 464 ns | 548 ns | 308 ns |
| 4 | attempt 2 with a PMOS half, 64 um, on the switch from in to n1 | 212 ns | 270 ns | 146 ns |
| 5 | attempt 4 with eight more unit currents in each PMOS master while pre is high | 431 ns | 536 ns | 290 ns |

Attempt 1 failed because g1 started at vdd, where the NMOS switch does not conduct, so MP1 stayed off and in did not charge during pre. Attempts 3 and 5 were reverted; in attempt 5 the boosted lines overshot and the stages left pre far from their operating point. Attempt 4 is the present design; the sign-off run gives the same figures.

At ss the pre pulse ends about 190 ns after en, and in is still about 50 mV short of its level then, because the NMOS half of the switch barely conducts at mid-rail with 1.62 V and the PMOS half only partly. The loop then settles for about 80 ns more. Under the -30 dBm tone the buffer and stage 2 are close to compression, so the tone's amplitude follows the slow DC recovery of the 1 nF and reads high or low by more than 0.5 dB for longer than the small-signal settling alone would give. A timer that tracks the circuit's own speed, and more current in stage 2 and the buffer, are the next things to try.

## Second revision

The core was retargeted to a loop gain near 16, and the bias gained line filters, an iref-fed timer, a y replica hold and boosted return replicas. Each attempt below was run with `signoff sim signoff/ibawave.toml wake --corner tt,ss,ff --samples 0` on the schematic of this revision, with the old buffer.

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 6 | retargeted core with 21 kohm line filters on vbp2 and vbp3, pre timer and y hold as before | 681 ns | no settled tone | not run |
| 7 | filters shorted during pre, timer of four master-shaped PMOS in series into 1.4 pF, y held at vyp during pre | 197 ns | 369 ns | 88 ns |
| 8 | return replicas boosted during pre, timer capacitor 0.6 pF | 321 ns | 436 ns | 159 ns |
| 9 | vbp1 master boosted by twelve units during pre | 269 ns | 366 ns | 87 ns |
| 10 | switch from g1 to vbp1 four times wider | 148 ns | 158 ns | 71 ns |
| 11 | gate-line bypass as PMOS capacitors, low range added, timer 0.8 pF, y hold switch four times wider | 168 ns | 156 ns | 72 ns |
| 12 | the buffer with its antiphase sink, masters and replicas halved for the current budget | 147 ns | 231 ns | 83 ns |
| 13 | MP2 AC-coupled to n1 through rg2, RF of 500 ohm | 174 ns | 290 ns | 88 ns |
| 14 | rg2 shorted during pre, vbp2 boosted during pre, timer 1.35 pF | 268 ns | 369 ns | 176 ns |
| 15 | vbp2's filter removed, since rg2 and cc2 already filter mp2's gate | 164 ns | 260 ns | 89 ns |
| 16 | boost switches moved to the rails and widened | 129 ns | 214 ns | 70 ns |

In attempts 6 to 9 the input was still far below its level when pre ended. The line filters held vbp2 and vbp3 with a time constant of about 170 ns (attempt 6), and in attempt 9 g1 stayed some 0.15 V above vbp1 through the small switch, so MP1 carried a fraction of its current. With PMOS capacitors on the lines the pre pulse shortened, because a PMOS capacitor has almost no capacitance while its line sits at vdd, and with the narrow hold switch y rose to 1.2 V during pre at ss and drove out upward. In attempts 13 to 15 vbp2 left pre about 70 mV away from its final level, because the boost's switches dropped part of the supply at mid-rail, and the 21 kohm filter then took some 170 ns to bring MP2's bias back; the 60 pF returns did the same through their 1 kohm diodes. With the switches at the rails the boosted replicas and masters sit at the level they keep (attempt 16). Attempt 16 is the present design; its sign-off figures are in the README.

## Third revision

The low range was rebuilt with its switches at the rails, which removed the vret0 replica and its 26.5 pF capacitor and the shunts from in, n1 and n2. Each attempt below was run with `signoff sim signoff/ibawave.toml wake --corner tt,ss,ff --schematic --samples 0` on the schematic of this revision, wake_ns in the high range and wake_low_ns with low_gain high in brackets.

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 17 | the rebuilt low range, bias unchanged | 98 ns (146 ns) | 149 ns (214 ns) | 79 ns (96 ns) |
| 18 | attempt 17 with vbp1's boost switch four times wider | 98 ns (149 ns) | 162 ns (217 ns) | 70 ns (94 ns) |
| 19 | attempt 18 with vbp2's boost switch four times wider | 108 ns (156 ns) | 155 ns (223 ns) | 85 ns (104 ns) |
| 20 | attempt 19 with a smaller timer capacitor and a stronger preb driver | 98 ns (147 ns) | 150 ns (215 ns) | 70 ns (96 ns) |

With attempt 17 the tone at ss no longer overshoots when pre ends, and wake at ss is 149 ns against the 200 ns aimed at. The 1.6 dB overshoot and its 100 ns decay of the earlier revision are gone. The revision removed the range's shunts and the vret0 return, which charged through a replica's diode after pre, and they are the likely cause, but no run isolated one change. Attempts 18 to 20 gave nothing at ss and were reverted, so attempt 17 is the present design. With low_gain high the wake includes the low range's own settling after pre, about 65 ns at ss.

On the drawn core the aim is missed. The sign-off run named in the README, with lna_core extracted, gives wake_ns of 133, 217 and 70 ns at tt, ss and ff and wake_low_ns of 139, 215 and 112 ns, all within the 250 ns row, with R2 of nine units (design review, row W3). The extracted core adds some 70 ns at ss to the schematic's 149 ns. No run has yet found which of the drawn core's nodes settles that slowly.

## Fourth revision

The stage currents were held against the supply by an error amplifier on each of vbp1, vbp2 and vbp3m, and the line boosts were made to end at a first threshold of the timer, so that the amplifiers settle the lines before pre ends (design review, rows U3 and Y1). Each attempt below was run with `signoff sim signoff/ibawave.toml wake --corner tt,ss,ff --schematic --samples 0` in a scratch copy of the project, wake_ns in the high range with pre's end in brackets, and at ss also on the extracted core with `signoff sim signoff/ibawave.toml wake --corner ss --samples 0`.

| Attempt | Change | tt | ss | ff | ss, extracted |
|---|---|---|---|---|---|
| 21 | the amplifiers, boosts ended at the first threshold, sinks at one unit, 53 pF returns | 98 ns (96 ns) | 134 ns (133 ns) | 74 ns (70 ns) | 136 ns (134 ns) |
| 22 | stage 1 at 1.03 and stage 2 at 0.97 of the unit, 106 pF returns with the eight-unit return boosts | 99 ns (96 ns) | 159 ns (133 ns) | 85 ns (71 ns) | 161 ns (133 ns), with stage 1 at 1.06 |
| 23 | attempt 22 with 32-unit return boosts | 98 ns (96 ns) | 136 ns (134 ns) | 74 ns (71 ns) | not run |

In attempt 21 the tail of the third revision is gone: at ss on the extracted core wake fell from 217 to 136 ns, and the tone is within 0.5 dB 2 ns after pre. The diode boosts had held vbp1 at a diode's level, not the awake one, so MP1 carried another current during pre, in stood some 30 mV from its awake level when the loop closed, and g1 took that step through cc1. With the amplifiers' levels in the last part of pre, in of the present design is within 0.6 mV of its level at pre's end at ss and 5.4 and 20 mV at tt and ff on the schematic and no slow node is left that the tone can see (benches/review/wake_levels.sp). Attempt 22 doubled the returns' capacitors for S11 (design review, row Z3), and their eight-unit boosts then no longer charged them within pre at ss: vret2 was 0.5 V short 30 ns before pre ended, n2 held M3 off and MP3's current lifted y and in, so that the tone settled 26 ns after pre. Attempt 23 gives each return 32 units of boost and is the present design. With low_gain high it gives 103, 147 and 100 ns at tt, ss and ff on the schematic; its sign-off figures are in the README.
