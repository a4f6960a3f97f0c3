# Input P1dB attempts

The own row p1db asks for an input 1 dB compression point at 500 MHz of at least -25 dBm in the high range at every corner. Each attempt below was run with `signoff sim signoff/ibawave.toml compression --corner tt,ss,ff --samples 0` on the schematic, in a scratch copy of the project with the change named, on top of the attempt before it unless it says otherwise.

| Attempt | Change | tt | ss | ff | Kept |
|---|---|---|---|---|---|
| 1 | retargeted core (RF 833 ohm, S21 18.9 dB at tt) with the first circuit's class-A buffer | -30.4 dBm | -34.8 dBm | -26.0 dBm | yes |
| 2 | buffer with the sink driven in antiphase from n2 | -26.3 dBm | -29.6 dBm | -23.5 dBm | yes |
| 3 | RF 667 ohm and R2 of seven units, for a lower loop gain | -25.9 dBm | -28.9 dBm | -23.3 dBm | yes |
| 4 | level shift of six units, y about 0.05 V higher | -25.3 dBm | -28.2 dBm | -23.0 dBm | yes |
| 5 | M2 at L = 0.5 um with its replica, R2 of five units | -23.1 dBm | -26.6 dBm | -20.0 dBm | no: noise figure 6.4 dB at ff, S11 -8.2 dB at ss |
| 6 | attempt 4 with M3 of fourteen fingers and MP3 of twenty units | -24.3 dBm | -27.6 dBm | -21.7 dBm | yes |
| 7 | R1 and R2 of eight units | -23.9 dBm | -27.2 dBm | -21.5 dBm | no: noise figure 5.0 dB at ff |
| 8 | feedback capacitor across RF, input damping removed | -24.1 dBm | -27.3 dBm | -21.5 dBm | yes |
| 9 | MP2 AC-coupled to n1 as a second transconductor, R1 of twelve and R2 of eight units | -22.4 dBm | -25.5 dBm | -19.7 dBm | yes |
| 10 | RF 500 ohm and R2 of ten units | -21.8 dBm | -24.6 dBm | -19.2 dBm | yes |
| 11 | on the core with the split stage 1, R2 of nine units for the drawn core's gain at ff | -21.5 dBm | -24.2 dBm | -18.9 dBm | yes |

At ss a tone sweep on attempt 6 showed stage 2 and stage 3 compressing together: n1 and n2 swung about 0.14 V against unit devices at a gm of nine times their current, so M2 and M3 both ran out of current on one half-cycle, while stage 1 and the buffer stayed linear. Moving gain between the stages (attempts 7 and the R1 and R2 splits of attempt 9) moved the figure by less than 0.5 dB. The noise figure margin that the feedback capacitor and the second transconductor gave was spent on a lower loop gain (attempt 10), which meets the row at every corner. Attempt 11 gives back 0.2 dB at ss against the same core with ten units (-23.96 dBm against -24.15 dBm), to hold the drawn core's own gain row at ff (design review, row W3). The sign-off figures are in the README.
