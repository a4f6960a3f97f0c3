# lna_ref

lna_ref is the constant-gm reference of ibawave. It is a beta multiplier on the unit NMOS finger (`nfet_01v8`, L = 0.15 um, one 2 um finger) whose resistor RB is built from the load resistor unit (`res_high_po`, W = 1.41 um, L = 3.15 um): eight units in series and parallel, 1.25 units in all. The reference device xm1 is four unit fingers, each at the unit current I_u, so its gm per finger is a fixed multiple of 1/RB, and every gain NMOS that copies I_u per unit finger has a gm that tracks the load resistors. The block sources one I_u from a cascoded PMOS output into the unit NMOS diode of lna_bias.

This is the second circuit. The first used a single unit finger for xm1, and its current spread under mismatch (14.5 % sigma over 16 seeds, design review finding S4) is what this one repairs. Figures of the first circuit are marked as such below.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| pd | input | High (at vdd) puts the block to sleep. The mirror and cascode gates are pulled to vdd, ng to vss, and the start-up is disabled. Low wakes it. |
| iref | output | I_u sourced into a diode-connected unit NMOS, which sits at 0.88 to 0.97 V |

## Design

The NMOS pair is xm1 (four unit fingers, xm1a to xm1d) and xm2 (36 unit fingers) with RB in the source of xm2. The PMOS mirror feeds the xm1 branch with four unit currents and the xm2 branch with two, so xm1 runs at the unit density and xm2 at one eighteenth of it. The difference of their gate-source voltages, about 0.19 V at tt, appears across RB. RB was picked from the load unit to put I_u at about 76 uA at tt, as in the first circuit.

The spread of I_u under mismatch is set by the offset between the two sides of the loop (the pair's gate voltages and the PMOS mirror's ratio) against the drop across RB. The first circuit had one unit finger for xm1 (about 11 mV of gate-voltage sigma in the kit's model) against about 0.15 V. This one has four fingers for xm1 (about 5.6 mV), a lower density for xm2 (0.19 V across RB), and an xm2 branch at half the xm1 branch's current, so that the larger pair costs six branch currents rather than eight. RB is eight units rather than the five that give the same value with one unit in series, which halves the resistors' own share of the spread.

xm1 is four separate unit instances, not one instance of four fingers. The kit's model scales the corner and mismatch shifts of the threshold with an instance's total width, so one w = 8, nf = 4 instance is not four unit fingers there (see Design issues); separate instances are each modelled exactly as the unit diode of lna_bias.

The unit NMOS at L = 0.15 um has a poor output resistance (its current rises about 4 % per 100 mV of VDS), and a PMOS at L = 0.15 um is worse, so both rails are cascoded:

- xmc1 and xmc2 cascode xm1 and xm2. Their gate nc sits 0.5 load units (rx, two units in parallel) above ng, the same drop as 2 units at one I_u, which sets the low VDS of xm1 and xm2. The drop across rx scales with I_u, as the overdrive does under constant gm. xmc2 is sixteen 2/0.5 fingers a unit current, as in the first circuit, for a low VGS on top of the drop across RB.
- The PMOS mirror (xmpb, xmpa, xmpo at L = 0.35 um, 16 fingers of 4 um a unit current) is cascoded by xmpcb, xmpca, xmpco at L = 0.25 um with their bodies at their sources. Their gate pc comes from a replica branch, the diode xmpx and 1.5 load units (rz), fed by a unit NMOS finger xmsx from ng. The mirror devices therefore sit one rz drop above their saturation voltage.

The replica branch costs one more I_u, but it keeps the diode side (xmpb, xmc2, xm2, RB) free of an extra resistor drop, which is what leaves headroom at ss, -40 C and 1.62 V. The block draws about eight unit currents (four in the xm1 branch, two in the xm2 branch, about 1.25 in the replica, one at the output) plus about 3 uA in the start-up pull-up.

## Device sizes

| Device | Size (W/L in um, fingers) | Reason |
|---|---|---|
| xm1a to xm1d | 2/0.15, 1 each | four unit fingers at the unit density, four separate instances |
| xm2 | 72/0.15, 36 | 36 unit fingers at two unit currents, one eighteenth of the unit density |
| xmc1 | 32/0.5, 16 | four 2/0.5 fingers a unit current: long for a lower threshold, wide for a low VGS, so the branch of xm1 fits at ff, 85 C and 1.62 V |
| xmc2 | 64/0.5, 32 | sixteen fingers a unit current, so xm2 keeps its VDS on top of the drop across RB |
| RB | 1.25 units: 2 in parallel, 2 in parallel and 4 in parallel, in series | about 76 uA at tt with the xm2 branch at two unit currents |
| rx | 0.5 units: 2 in parallel | keeps xm1 and xm2 at least 45 mV and xmc2 at least 30 mV over saturation at every corner and crossing |
| xmpb, xmpcb | 128/0.35 and 128/0.25, 32 | two unit currents |
| xmpa, xmpca | 256/0.35 and 256/0.25, 64 | four unit currents |
| xmpo, xmpco, xmpx | 64/0.35, 64/0.25, 64/0.35, 16 | one unit current; L = 0.35 for output resistance, the cascodes shorter for a lower threshold, which gives the mirror its VDS |
| rz | 1.5 units | leaves the mirror about 60 mV over saturation at ss |
| xmsx | 2/0.15, 1 | one unit finger, about one I_u for the replica |
| xmsi, xmsj | 1/0.15, 1 | kick devices, twice the first circuit's width for the larger mirror gates |

Every MOSFET has its drain and source areas and perimeters, with the diffusion shared between fingers counted once. Each internal node carries a 2 to 20 fF capacitor as the wire estimate, doubled on the nodes of the larger devices.

## Start-up

The zero-current state is an equilibrium of the beta multiplier. With the start-up pull-up's gate tied to vdd (the planted fault, tests/faults/ref_startup.patch, in a scratch copy), the whole amplifier's reference stayed at 4e-14, 1e-17 and 6e-12 A at tt, ss and ff for 400 ns, so a start-up is required.

The start-up senses ng. While the block is awake and ng is low, the weak pull-up xmsu (0.42/4) lifts su, and the kick devices xmsi and xmsj pull the mirror gate pg and the cascode gate pc toward vss. The cascode gate must be pulled as well, since the cascodes would otherwise block the current that the mirror offers. Once current flows, ng rises to one VGS and xmsd pulls su to a few mV, which turns the kick devices off. In the settled state they carry at most 22 pA (ff, 85 C) against a current of 100 uA, so the start-up does not move I_u. The output current overshoots to about three times its settled value for a few ns during the kick (248 uA at tt in a scratch run).

No second operating point was found. In a scratch run the loop was broken at the drain of xmpca, a test current was injected into nc, and the returned current was compared with it from 1 nA to 1 mA. Without the kick devices the return ratio is 7.3 to 20.8 at 1 nA; it stays above 1.2 below the working point and crosses 1 exactly once, at the working current of the xm1 branch (four I_u). This holds at tt, ss and ff, at ff, 85 C and 1.62 V, and at the ss, -40 C, low-resistor (1.62 and 1.98 V) and ff, 85 C, high-resistor (1.62 and 1.98 V) crossings. A further scratch run started the block awake with every internal node at one of seven levels from 0 to 1.8 V, and every case settled to the same current at tt, ss and ff.

## Power-down

While pd is high, xmoffp and xmoffc hold pg and pc at vdd, and rz takes px with them. xmoffn holds ng at vss, and rx takes nc with it. The inverter xminvp and xminvn makes the inverted pd for the PMOS switches. xmsk holds su low and xmsu is off, so the start-up draws nothing and cannot kick. What remains is leakage, 75 nA at ff and 85 C for the block. The whole amplifier's power-down current is row idd_off of the datasheet.

## Figures

Every figure below is from the schematic. The block figures were made by benches/block/lna_ref.sp through `signoff sim benches/review/review.toml lna_ref_block --corner CORNER -j 2` (with `--at vdd=1.62` or `--at vdd=1.98` for the supply extremes at tt); `make blocks` runs the same deck at tt, ss and ff. The deck forces the zero-current state by initial conditions, drives pd from a CMOS inverter with 1 ns edges, and uses transient analysis only. ref_start_ns runs from the pd falling edge to the last exit of iref from a band of 1 % around its value at 250 to 300 ns. idd_on_ua is the supply current awake, output included. idd_off_na is the supply current from 580 to 680 ns after pd rises again.

| Run | Corner | ref_start_ns | iref_ua | idd_on_ua | idd_off_na |
|---|---|---|---|---|---|
| lna_ref_block, tt | tt, 27 C, 1.8 V | 10.3 | 76.24 | 634 | 5.9 |
| lna_ref_block, ss | ss, -40 C, 1.62 V, res and cap high | 15.0 | 57.45 | 469 | 0.29 |
| lna_ref_block, ff | ff, 85 C, 1.98 V, res and cap low | 7.6 | 100.47 | 847 | 74.7 |
| lna_ref_block, tt at 1.62 V | tt, 27 C, 1.62 V | 12.7 | 75.79 | 622 | 5.8 |
| lna_ref_block, tt at 1.98 V | tt, 27 C, 1.98 V | 9.3 | 76.57 | 645 | 6.1 |
| first circuit, tt (for comparison) | tt, 27 C, 1.8 V | 10.7 | 76.49 | 328 | 2.3 |

I_u moves by 1.0 % from 1.62 to 1.98 V at tt. The unit diode on iref sits at 0.89 V at tt. I_u falls to 0.75 of typical at ss and rises to 1.32 at ff, as in the first circuit. The block draws 0.31 mA more than the first circuit at tt.

Under mismatch the figures come from the project's start-up bench, the whole amplifier from the zero-current state, 16 fixed seeds (1 to 16): `signoff sim signoff/ibawave.toml startup --corner CORNER -j 2`. The whole amplifier's start-up times are rows ref_start and ref_start_mc of the datasheet.

| Run | Corner | iref_ua over 16 seeds | sigma/mean |
|---|---|---|---|
| startup, tt | tt, 27 C, 1.8 V | 76.15 mean, 2.92 sigma, 72.6 to 83.9 | 3.83 % |
| startup, ss | ss, -40 C, 1.62 V | 57.25 mean, 2.55 sigma, 54.1 to 64.1 | 4.45 % |
| startup, ff | ff, 85 C, 1.98 V | 100.45 mean, 3.34 sigma, 96.4 to 109.2 | 3.32 % |
| first circuit, startup, tt | tt | 74.62 mean, 10.83 sigma, 55.7 to 101.7 | 14.5 % |

Sixteen seeds give a rough figure. A linearised sum in a scratch run (each device's threshold sigma from the kit's mismatch constants, times the change of I_u per volt found by a small gate-voltage offset, and likewise for each resistor) gives 5.5 % at tt: the PMOS mirror's share is about 4.1 % (xmpb 3.2, xmpo 2.3, xmpa 1.1), the pair's about 3.6 % (xm1 3.5, xm2 0.9), and RB's 0.9 %. 48 seeds of a copy of the block deck in a scratch run gave 4.3 %.

The whole amplifier's S21 under the same 16 seeds is row s21_mid_sigma of the datasheet, and its supply current, wake and rewake are rows idd_active, wake and rewake there.

The same deck was run once at the crossings of the specification's ranges, through `signoff sim` with a scratch configuration (not in the repository) that adds each crossing as a [[corner]] with the temperature, supply or resistor and capacitor corner changed as named.

| Run | Corner | ref_start_ns | iref_ua | idd_off_na |
|---|---|---|---|---|
| lna_ref_block, ss low resistors | ss, -40 C, 1.62 V, res and cap low | 15.1 | 88.34 | 0.29 |
| lna_ref_block, ss low resistors at 1.98 V | ss, -40 C, 1.98 V, res and cap low | 9.0 | 89.83 | 0.20 |
| lna_ref_block, ff at 1.62 V | ff, 85 C, 1.62 V, res and cap low | 10.1 | 99.45 | 47.1 |
| lna_ref_block, ff high resistors at 1.62 V | ff, 85 C, 1.62 V, res and cap high | 11.9 | 64.56 | 46.5 |
| lna_ref_block, ff high resistors | ff, 85 C, 1.98 V, res and cap high | 8.7 | 65.11 | 74.0 |
| lna_ref_block, ss hot at 1.62 V | ss, 85 C, 1.62 V, res and cap high | 12.7 | 75.53 | 12.4 |
| lna_ref_block, ff cold at 1.98 V | ff, -40 C, 1.98 V, res and cap low | 19.8 | 75.38 | 1.1 |
| lna_ref_block, tt cold | tt, -40 C, 1.8 V | 10.3 | 64.49 | 0.27 |
| lna_ref_block, tt hot | tt, 85 C, 1.8 V | 9.9 | 84.95 | 23.5 |

At ff, -40 C and 1.98 V the current is within 1.5 % of its final value 10 ns after pd falls and creeps into the 1 % band over another 10 ns, which is why ref_start_ns is larger there (9.0 ns with the first circuit).

A scratch copy of the deck, with the same block and the device operating points probed, gave the following. These runs are not part of the project. The product of the unit finger's gm at I_u and one load resistor stays between 0.600 and 0.660 over all the corners and crossings above (0.604 to 0.651 with the first circuit; 0.618 to 0.648 over tt, ss and ff and tt at -40 C, 85 C, 1.62 V and 1.98 V), and has a sigma of 0.012 about 0.623 under the 16 seeds (0.036 with the first circuit). The gm of a unit finger at I_u is the same within 0.2 % in an instance of one, eight or 78 fingers. The smallest margin of VDS over the model's saturation voltage at ss (-40 C, 1.62 V) is 62 mV (xmpa). At ff, 85 C and 1.62 V it is 47 mV (xm1) and 114 mV (xmpca). At the ss, -40 C, 1.62 V, low-resistor crossing, xmc2 has 32 mV and xmpa 49 mV, and I_u there moves by 1.7 % from 1.62 to 1.98 V.

## Design issues

The first cut used PMOS at L = 0.15 um with the cascode bias taken from a resistor in the diode branch. I_u rose by 20 % from 1.62 to 1.98 V at tt. A PMOS at L = 0.15 um gains about 8 % of current per 50 mV of VDS near saturation, and the mirror sat within tens of mV of saturation, so the cascodes could not hold it. The mirror was moved to L = 0.35 um and the cascodes to L = 0.25 um, which gives the mirror its VDS from the threshold difference. The cascode bias was moved to its own replica branch so that the diode branch keeps its headroom at ss, -40 C and 1.62 V.

With K = 4 and RB of 1.5 units, the 16 mismatch seeds gave a sigma of about 20 % on I_u (49 to 104 uA). The gate-voltage sigma of a single unit is about 14 mV (24 seeds in a scratch run), and it lands on an RB drop of only about 0.12 V. K = 8 with RB of two units raised the drop to 0.15 V at about the same current, and the sigma fell to 14.5 % (the first circuit). A smaller spread needed a larger xm1, and so more current.

Scaling the whole first circuit by four (xm1 and xm2 four times, RB a quarter) would cost about 0.46 mA more, over the 0.4 mA that the review allowed. The xm2 branch was therefore given half the xm1 branch's current, at a lower density (36 fingers at two unit currents) so that the drop across RB grew to 0.19 V.

In the first try of this circuit rx was left at 1.25 units, not scaled for the four times larger current of the xm1 branch. nc rose by about 0.2 V, and xmc2 and xmpca fell out of saturation at the ss low-resistor and ff 1.62 V crossings (-89 and -80 mV of margin). rx of 0.5 units, the drop of two units at one I_u (the first circuit had 2.5), balances the margins of xm1, xm2 and xmc2.

xm1 was first one instance of four fingers (w = 8, nf = 4). At tt it gave the same current, but 55.3 uA at ss and 103.4 uA at ff rather than 57 and 100, and the whole amplifier's wake at ss, in the revision of that time, went from 270 to 289 ns: the tone's envelope undershot by 0.55 dB rather than 0.11 dB, just outside the 0.5 dB band. The cause is the kit's model, which multiplies the threshold's corner shift (and its mismatch) by factors of the instance's total width, so a w = 8 instance at ss shifts less than four w = 2 units would, while the unit diode of lna_bias shifts as one unit. xm1 is now four separate unit instances; ss and ff came back to 57.45 and 100.47 uA and the wake at ss to 270.1 ns. In the model this raises xm1's gate-voltage sigma from 4.5 to 5.6 mV, and the linearised spread from 5.3 to 5.7 % (with five RB units). (A scratch run with an ideal 55.25 uA source gave 270 ns with an undershoot of 0.28 dB, so the start-up transient takes part in the ss wake as well as the current.)

The kick devices at the first circuit's 0.5 um took the whole amplifier's ref_start at ss, in the revision of that time, from 18.6 to 21.6 ns with the larger mirror gates; at 1 um it is 17.9 ns, with an overshoot about as large as the first circuit's.

The 16-seed figure is not a smooth function of the netlist: adding or reordering devices changes which random draw lands on which device. Going from five to eight RB units moved the 16-seed sigma from 4.9 to 3.8 %, while the linearised sum credits the change with only 0.2 points (5.7 to 5.5 %). Changes were judged by the linearised sum and by 48 seeds (6.0 to 4.3 %) as well as by the 16 seeds.

## Open points

- The spread of I_u under mismatch is 3.8 % over the 16 seeds at tt, and about 5.5 % by the linearised sum. The largest share is now the PMOS mirror (xmpb, xmpo). A longer mirror at the same W/L (L = 0.5 or 0.7 um) took the linearised figure to 4.5 or 4.1 % in scratch runs, but slowed the block's start-up at ss from 15 to 21 or 30 ns and left xmc2 only 20 or 7 mV over saturation at the ss low-resistor crossing, so it was not taken.
- At the ss, -40 C, 1.62 V, low-resistor crossing xmc2 has 32 mV over saturation, the smallest margin in the block.
- The block draws 0.63 mA at tt with its output, 0.31 mA more than the first circuit.
