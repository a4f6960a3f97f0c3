# Review runs

The design review asks for a set of figures that no sign-off row holds. The benches in benches/review/ print them on the schematic, with `signoff sim benches/review/review.toml BENCH --corner tt`, and `make review` runs op, loop, contributions and wake_high at tt. The figures below are from those commands on the present netlists, with stage 1 split into kept and steered units and the active termination in lna_range. They are on the schematic core, so the drawn core's wiring is not in them. The off current at 1, 10 and 100 us after en falls is printed by the supply bench of the sign-off run, and K and abs(Delta) on a 50-point-per-decade grid by its sparam bench.

## Operating point (op)

In the high range at tt, in, n1 and n2 sit at 0.892, 0.870 and 1.010 V, y at 1.076 V and out at 0.305 V. Stage 1 carries 5.21 mA, the sum of its 9 kept and 65 steered unit pairs, and M1 and MP1 give 44.1 and 56.2 mS. A kept PMOS unit carries 75.5 uA and a steered one 69.6 uA, because xsw1p drops 6.1 mV (xsw1n 8.6 mV). M2 carries 1.21 mA, M3 0.95 mA, MP3 1.32 mA and MLS 0.37 mA, which is 67.5, 67.9, 65.8 and 61.0 uA a unit against iref's 76.3 uA. MLS has 0.52 V and MP3 0.43 V of VDS beyond Vdsat. The supply current at the operating point is 11.10 mA.

In the low range at tt the nine kept pairs carry 0.69 mA and give 5.6 and 7.2 mS, and the steered units carry under 1 nA. M2 keeps 1.23 mA. M3 with the extension carries 1.30 mA and MP3 with its extension 1.73 mA. The termination carries 1.39 mA for 11.6 mS. in moves by under 1 mV and n1 by 2 mV, n2 falls by 16 mV and y rises by 31 mV. The supply current at the operating point is 8.36 mA.

The same bench at ss and ff (`--corner ss`, `--corner ff`) gives stage 1 3.27 and 8.40 mA, M2 0.82 and 1.73 mA and M3 0.63 and 1.35 mA in the high range, and 11.1 mA of supply current becomes 7.17 and 16.93 mA. In the low range the termination carries 0.88 and 2.22 mA and the steered units stay off at both corners. Stage 1's current per unit departs furthest from its master's at these corners, 44.2 uA at ss against iref's 57.5 uA and 113.5 uA at ff against iref's 100.5 uA, since MP1's VDS falls below its master's VSG at ss and rises above it at ff.

## Capacitors at their bias (caps)

`signoff sim benches/review/review.toml caps --corner tt`, `--corner ss` and `--corner ff` simulate a copy of each of the core's capacitors alone at 1 MHz, with the DC voltages of the amplifier's operating point on its terminals. The PMOS line bypasses give 3.89 pF on vbp1 and 5.56 pF on vbp2 and vbp3 at tt, at a VSG of 0.96 and 1.12 V, and 4.25 and 5.77 pF at ss, at 1.09 and 1.21 V. cc1 is 4.03 and 4.52 pF, cc2 1.02 and 1.14 pF, the feedback capacitor 0.295 and 0.334 pF and vbnl's bypass 2.02 and 2.26 pF at tt and ss. MP1's gate with its drain held is 1.39 pF and MP2's 0.090 pF at both. rg1 is 11.4 kohm at tt and 12.2 kohm at ss, so g1's high-pass corner is at 2.57 and 2.20 MHz and g2's at 12.6 and 10.5 MHz. The same bench reads the bias block's capacitors. The NMOS capacitors on vret1 and vret2 give 52.7 and 53.8 pF at tt, 53.3 and 53.9 pF at ss and 52.4 and 53.9 pF at ff. vyp's, set to y's level because it works only while pre holds vyp there, gives 7.4 pF at each corner. vbp1 carries 9.31, 10.17 and 8.62 pF during pre at tt, ss and ff, and vbp3's filter of 21.9, 23.4 and 19.9 kohm puts the line's corner with its bypass at 1.31, 1.18 and 1.45 MHz. `make review` runs the caps bench.

## Stage gains and the loop (loop)

At 500 MHz and tt the stage gains are 4.44, 1.62 and 1.45 in the high range and 0.87, 1.62 and 1.76 in the low range. At 900 MHz the gain from in to y is 18.4 dB in the high range with 75.8 degrees of lag beyond the inversion, and Zin at rfin is 49.6 + j1.4 ohm. In the low range the gain from in to y is 6.8 dB with 95.4 degrees of lag, and Zin is 55.3 - j10.6 ohm.

## Noise contributions (contributions)

The bench gives the noise figure and each device's share of the excess noise factor F - 1 in the high range. At tt the noise figure is 4.14 dB at 200 MHz and 3.73 dB at 900 MHz, F - 1 being 1.60 and 1.36. The bench prints the kept and steered parts of stage 1 apart. Summed, M1 gives 0.56 and 0.37, MP1 0.25 and 0.29, RF 0.15 and 0.14 and M2 0.18 and 0.13 at 200 and 900 MHz. The buffer's follower and sink, M3, R1, R2, MLS, MP3 and MP2 each give 0.025 to 0.06, and the two source switches of stage 1 together 0.024 and 0.026. The same bench at ff (`--corner ff`) gives 4.53 and 4.07 dB, with M1 at 0.53 and 0.35, MP1 at 0.29 and 0.35, RF at 0.20 and 0.20 and M2 at 0.21 and 0.15.

## Wake from a forced high state (wake_high)

The state that the sleep switches prevent is forced with initial conditions, in and y at vdd - 0.1 V and out at 1.3 V, and en rises at 20 ns. By the edge the sleep switch has pulled y to 0.51 V, while in is still at 1.31 V and out at 1.30 V. The tone settles 400 ns after the edge in the high range with a gain of 16.9 dB, and 410 ns after it in the low range with 4.86 dB. From the en-low state it settles in 127 ns and 140 ns (`signoff sim signoff/ibawave.toml wake --corner tt --schematic --samples 0`). The follower cannot pull the 1 nF down and only the sink discharges it, which is the case that the defined sleep state removes.
