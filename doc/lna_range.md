# lna_range

lna_range is the active termination at the core's input that holds the match in the low range. It stays outside the drawn core, so it can change without redrawing the core. The netlist is hand-written in cir/lna_range.spice. The rest of the low range is inside lna_core, where 65 of stage 1's 74 unit pairs are switched off at their sources and a stage 3 extension is switched in (see the Design section of the note on lna_core).

## Ports

| Port | Function |
|---|---|
| vdd, vss | supply, and the bodies of every device |
| in | the core's input, where the termination sits |
| vbp1 | MP1's gate line, which sets the termination's current |
| lg, lgb | the range select from lna_bias and its complement; lg is high in the low range |

## Design

Steering most of stage 1 off weakens the loop, and RF over one plus the loop gain no longer matches 50 ohm. The termination adds a conductance at in to make up the difference. It is a diode of 19 NMOS units at in, each one 2 um finger at L = 0.15 um like the reference's own device, fed its own current by 19 PMOS units of MP1's shape (16 um at L = 0.18 um) on vbp1. The diode's gm is therefore a multiple of 1/RB, as every stage's is, and its current follows MP1's, so an error in vbp1 moves both alike and cancels in RF. Nineteen units were chosen so that the diode's conductance and RF over one plus the low range's gain from in to y, 2.2 at 500 MHz, come together near 50 ohm. At 900 MHz the low range's input impedance at rfin is 55.9 - j12.0 ohm at tt. Both figures are from `signoff sim benches/review/review.toml loop --corner tt`, the gain as the product of its three stage gains.

| Device | Size | Function |
|---|---|---|
| MT | 19 fingers of 2 um, L = 0.15 um | diode at in |
| MTP | 19 fingers of 16 um, L = 0.18 um, gate on vbp1 | feeds the diode its current |
| SWT | 40 fingers of 5 um, L = 0.15 um, gate on lg | ties MT's source to vss in the low range |
| SWTP | 100 fingers of 10 um, L = 0.15 um, gate on lgb | ties MTP's source to vdd in the low range |
| OFFT, OFFTP | one finger each | pull the open sources to the far rail in the high range |

Both switches sit at a rail, where they have full gate drive at every corner, so no switch channel sits at a mid-rail node. The operating points below show the termination on in the low range at ss as at tt and ff. In the high range SWT and SWTP are off, and OFFT and OFFTP pull MT's source to vdd and MTP's source to vss, so that both devices are held off with a defined level on every node and the operating point converges in either range. lna_bias holds lg low during pre, so every wake starts in the high range.

At tt the termination carries 1.39 mA for a gm of 11.6 mS in the low range, or about 87 ohm at in, and SWT and SWTP drop 5.3 and 4.3 mV. It carries 0.88 mA and 9.9 mS at ss and 2.22 mA and 14.0 mS at ff. Held off in the high range it leaks under 0.1 nA at every corner. These figures are from `signoff sim benches/review/review.toml op --corner tt`, and likewise at ss and ff, on the schematic core.

## Figures

The figures of the low range at tt are from the range bench in the run of `make`, which is `signoff sim signoff/ibawave.toml ... --corner tt --schematic --samples 0`, on the schematic core, so the drawn core's wiring is not in them. S21 at 500 MHz falls by 12.2 dB from the high range to the low, and by 11.6 to 12.3 dB from 100 to 900 MHz, to 4.9 dB at 500 MHz. The low range's S11 is -19.0 dB at worst from 100 to 900 MHz. Its Rollett K is at least 16.5 and abs(Delta) at most 0.24 from 10 MHz to 10 GHz. Its noise figure is 18.2 dB at worst from 200 to 900 MHz. A -30 dBm tone settles within 24.3 ns of the slower low_gain edge.

The same run takes the step, S11, K, abs(Delta) and settling at tt over 1.62 and 1.98 V and -40 and 85 C. The step there spans 11.2 dB (1.98 V, -40 C) to 13.0 dB (1.62 V, 85 C) at 500 MHz and 10.6 to 13.0 dB across the band, S11 stays below -15.6 dB, and the tone settles within 61.3 ns. The step is flat across the band because the steered units take the same share of stage 1's gain at every frequency and nothing in the low range returns to a replica. No row of the specification reads the low range's noise figure. At 18.2 dB it lies 14.1 dB above the high range's 4.14 dB at tt from the noise bench of the same run, which is more than the step. Stage 1's gain falls below 1 in the low range, so the noise of the later stages is no longer divided by it. A copy of the review's contributions bench run once with low_gain high on the core with R2 of ten units, which is not among the project's benches, put 14.0 of the 70 of F - 1 at 200 MHz in M2, 12.3 in the kept M1, 6.1 in M3 and 1.9 in the termination.
