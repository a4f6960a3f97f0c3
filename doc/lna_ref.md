# lna_ref

lna_ref is the constant-gm reference of ibawave. It is a beta multiplier on the unit NMOS (`nfet_01v8`, L = 0.15 um, one 2 um finger) whose resistor RB is two units of the load resistor (`res_high_po`, W = 1.41 um, L = 3.15 um) in series. The gm of its one-unit device xm1 is therefore a fixed multiple of 1/RB, and every gain NMOS that copies the unit current I_u at the unit density has a gm that tracks the load resistors. The block sources one I_u from a cascoded PMOS output into the unit NMOS diode of lna_bias.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| pd | input | High (at vdd) puts the block to sleep. The mirror and cascode gates are pulled to vdd, ng to vss, and the start-up is disabled. Low wakes it. |
| iref | output | I_u sourced into a diode-connected unit NMOS, which sits at 0.88 to 0.97 V |

## Design

The NMOS pair is xm1 (one unit) and xm2 (eight units, so K = 8) with RB in the source of xm2. Both carry I_u, so xm2 runs at one eighth of the unit density and the difference of their gate-source voltages appears across RB. K = 8 was chosen over the usual 4 because the RB drop is larger against the mismatch of the single-unit xm1 (see Design issues). RB was then picked from the load unit to put the unit near 0.2 V of overdrive at tt.

The unit NMOS at L = 0.15 um has a poor output resistance (its current rises about 4 % per 100 mV of VDS), and a PMOS at L = 0.15 um is worse, so both rails are cascoded:

- xmc1 and xmc2 cascode xm1 and xm2. Their gate nc sits 2.5 load units (rx) above ng, which sets the low VDS of xm1 and xm2. The drop across rx scales with I_u, as the overdrive does under constant gm.
- The PMOS mirror (xmpb, xmpa, xmpo at L = 0.35 um) is cascoded by xmpcb, xmpca, xmpco at L = 0.25 um with their bodies at their sources. Their gate pc comes from a replica branch, the diode xmpx and 1.5 load units (rz), fed by a unit NMOS xmsx from ng. The mirror devices therefore sit one rz drop above their saturation voltage.

The replica branch costs one more I_u, but it keeps the diode side (xmpb, xmc2, xm2, RB) free of an extra resistor drop, which is what leaves headroom at ss, -40 C and 1.62 V. The block draws four branches of about I_u (two core branches, the cascode bias and the output) plus about 3 uA in the start-up pull-up.

## Device sizes

| Device | Size (W/L in um, fingers) | Reason |
|---|---|---|
| xm1 | 2/0.15, 1 | one unit, the density that the gain stages copy |
| xm2 | 16/0.15, 8 | K = 8 |
| xmc1 | 8/0.5, 4 | long for a lower threshold, wide for a low VGS, so the branch of xm1 fits at ff, 85 C and 1.62 V |
| xmc2 | 32/0.5, 16 | four times xmc1, so xm2 and xm1 run at a similar VDS |
| RB | 2 units in series | about 77 uA at tt with K = 8 |
| rx | 2.5 units | keeps xm1 and xm2 at least 70 mV over saturation |
| xmpb, xmpa, xmpo, xmpx | 64/0.35, 16 | output resistance, and a low VSG at ss, -40 C |
| xmpcb, xmpca, xmpco | 64/0.25, 16 | lower threshold than the mirror, which gives the mirror its VDS |
| rz | 1.5 units | leaves the mirror about 60 mV over saturation at ss |
| xmsx | 2/0.15, 1 | one unit, about one I_u for the replica |

Every MOSFET has its drain and source areas and perimeters, with the diffusion shared between fingers counted once. Each internal node carries a 2 to 10 fF capacitor as the wire estimate.

## Start-up

The zero-current state is an equilibrium of the beta multiplier. With the kick devices removed, a scratch copy of the block stayed below 30 pA for 10 us at tt, ss and ff after pd fell, so a start-up is required.

The start-up senses ng. While the block is awake and ng is low, the weak pull-up xmsu (0.42/4) lifts su, and the kick devices xmsi and xmsj pull the mirror gate pg and the cascode gate pc toward vss. The cascode gate must be pulled as well, since the cascodes would otherwise block the current that the mirror offers. Once current flows, ng rises to one VGS and xmsd pulls su to a few mV, which turns the kick devices off. In the settled state they carry under 5 pA at ff, 85 C, against a current of 100 uA, so the start-up does not move I_u. The output current overshoots to about three times its settled value for a few ns during the kick (258 uA at tt in a scratch run).

No second operating point was found. In a scratch run the loop was broken at the drain of xmpca, a test current was injected into nc, and the returned current was compared with it from 1 nA to 320 uA. The return ratio lies between 4.6 and 8.8 at 1 nA and crosses 1 exactly once, at the working current. This holds at tt, ss and ff, at ff, 85 C and 1.62 V, and at the ss, -40 C, low-resistor and ff, 85 C, high-resistor crossings. A further scratch run started the block awake with every gate node at one of seven levels from 0 to 1.8 V, and every case settled to the same current at tt, ss and ff.

## Power-down

While pd is high, xmoffp and xmoffc hold pg and pc at vdd, and rz takes px with them. xmoffn holds ng at vss, and rx takes nc with it. The inverter xminvp and xminvn makes the inverted pd for the PMOS switches. xmsk holds su low and xmsu is off, so the start-up draws nothing and cannot kick. What remains is leakage. A scratch run that woke the block again after 15 ns of sleep settled within 1 % in 6 to 14 ns at tt, ss and ff, as it does after a long sleep.

## Figures

Every figure below is from the schematic. Each was made by benches/block/lna_ref.sp, run in ngspice with a corner header ahead of it (models, temperature and supply as named); `make blocks` runs the same deck at tt, ss and ff. The deck forces the zero-current state by initial conditions, drives pd from a CMOS inverter with 1 ns edges, and uses transient analysis only. ref_start_ns runs from the pd falling edge to the last exit of iref from a band of 1 % around its value at 250 to 300 ns. idd_on_ua is the supply current awake, output included. idd_off_na is the supply current from 580 to 680 ns after pd rises again.

| Run | Corner | ref_start_ns | iref_ua | idd_on_ua | idd_off_na |
|---|---|---|---|---|---|
| lna_ref.sp, tt | tt, 27 C, 1.8 V | 10.7 | 76.5 | 328 | 2.3 |
| lna_ref.sp, ss | ss, -40 C, 1.62 V, res and cap high | 14.1 | 57.2 | 237 | 0.43 |
| lna_ref.sp, ff | ff, 85 C, 1.98 V, res and cap low | 8.2 | 100.5 | 442 | 61.4 |
| lna_ref.sp, tt at 1.62 V | tt, 27 C, 1.62 V | 10.6 | 75.95 | 317 | 2.1 |
| lna_ref.sp, tt at 1.98 V | tt, 27 C, 1.98 V | 9.8 | 76.88 | 338 | 2.6 |
| lna_ref.sp, mismatch | tt, 16 seeds (1 to 16) | 12.8 worst | 74.6 mean, 10.8 sigma, 55.7 to 101.7 | 232 to 435 | 2.6 worst |

I_u moves by 1.2 % from 1.62 to 1.98 V at tt. The unit diode on iref sits at 0.89 V at tt, so the unit runs at about 0.16 V of overdrive, a little short of the 0.2 V aimed for. I_u falls to 0.75 of typical at ss and rises to 1.31 at ff.

The same deck was run once at the crossings of the specification's ranges. The headers are the corner headers with the temperature, supply or resistor and capacitor corner changed as named.

| Run | Corner | ref_start_ns | iref_ua | idd_off_na |
|---|---|---|---|---|
| lna_ref.sp, ss low resistors | ss, -40 C, 1.62 V, res and cap low | 16.3 | 89.9 | 0.37 |
| lna_ref.sp, ss low resistors at 1.98 V | ss, -40 C, 1.98 V, res and cap low | 10.2 | 92.0 | 0.34 |
| lna_ref.sp, ff at 1.62 V | ff, 85 C, 1.62 V, res and cap low | 11.6 | 99.3 | 34.9 |
| lna_ref.sp, ff high resistors at 1.62 V | ff, 85 C, 1.62 V, res and cap high | 11.1 | 63.0 | 34.7 |
| lna_ref.sp, ff high resistors | ff, 85 C, 1.98 V, res and cap high | 9.8 | 63.6 | 61.2 |
| lna_ref.sp, ss hot at 1.62 V | ss, 85 C, 1.62 V, res and cap high | 15.0 | 76.1 | 4.7 |
| lna_ref.sp, ff cold at 1.98 V | ff, -40 C, 1.98 V, res and cap low | 9.0 | 75.2 | 0.56 |
| lna_ref.sp, tt cold | tt, -40 C, 1.8 V | 11.6 | 64.2 | 0.36 |
| lna_ref.sp, tt hot | tt, 85 C, 1.8 V | 9.6 | 85.2 | 12.6 |

A scratch copy of the deck, with the same block and the device operating points probed, gave the following. These runs are not part of the project. The product of the load unit's gm at I_u and one load resistor stays between 0.604 and 0.651 over all the corners and crossings above, and has a sigma of 0.036 about 0.623 under the 16 seeds. The smallest margin of VDS over the model's saturation voltage at ss (-40 C, 1.62 V) is 58 mV (xmpa). At ff, 85 C and 1.62 V it is 81 mV (xm1) and 85 mV (xmpca). At the ss, -40 C, 1.62 V, low-resistor crossing, xmc2 sits at its saturation voltage and xmpa has 45 mV, and I_u there moves by 2.3 % from 1.62 to 1.98 V.

## Design issues

The first cut used PMOS at L = 0.15 um with the cascode bias taken from a resistor in the diode branch. I_u rose by 20 % from 1.62 to 1.98 V at tt. A PMOS at L = 0.15 um gains about 8 % of current per 50 mV of VDS near saturation, and the mirror sat within tens of mV of saturation, so the cascodes could not hold it. The mirror was moved to L = 0.35 um and the cascodes to L = 0.25 um, which gives the mirror its VDS from the threshold difference. The cascode bias was moved to its own replica branch so that the diode branch keeps its headroom at ss, -40 C and 1.62 V.

With K = 4 and RB of 1.5 units, the 16 mismatch seeds gave a sigma of about 20 % on I_u (49 to 104 uA). The gate-voltage sigma of a single unit is about 14 mV (24 seeds in a scratch run), and it lands on an RB drop of only about 0.12 V. K = 8 with RB of two units raises the drop to 0.15 V at about the same current, and the sigma fell to 14.5 %. The tracking of gm against the load resistor widened a little, from 0.612 to 0.647 with K = 4 to 0.604 to 0.651. A smaller spread needs a wider xm1, and so more current in every branch.

## Open points

- The spread of I_u under mismatch (14.5 % sigma) is set by the single-unit xm1. In the whole amplifier the 16 seeds of the signoff run moved S21 from 100 to 900 MHz between 24.0 and 27.3 dB, well above its 12 dB limit.
- At the ss, -40 C, 1.62 V, low-resistor crossing xmc2 has no margin over saturation.
- The block draws 0.33 mA at tt with its output, more than half of the 0.6 mA that the ibawave architecture (Budgets) allows for the reference, bias and keepers together.
