# lna_bias

lna_bias turns the reference current, en and low_gain into every bias line and control signal of ibawave. The netlist is hand-written in cir/lna_bias.spice.

## Ports

| Port | Function |
|---|---|
| vdd, vss | supply |
| en | enable pin, high to wake |
| low_gain | range pin, high for the low range |
| iref | one unit current from lna_ref, into a unit NMOS diode |
| pd | high while asleep, to lna_ref and lna_core |
| pre, preb | wake pulse and complement, to lna_core |
| vbp1, vbp2, vbp3 | PMOS gate lines |
| vbnl | gate line of the level-shift sink |
| vbnb | gate line of the buffer's sink |
| vret1, vret2 | return replicas for R1 and R2 |
| vyp | replica of y's awake level, during pre |
| lg, lgb | range select and its complement, to lna_range |

## Design

The iref diode, a finger of 8 um by 0.6 um, feeds three NMOS sinks of two such fingers. Each sink draws its current from a PMOS master of two units in the shape of the core devices on its line: one 16 um finger a unit for MP1, one 6 um finger for MP2 and vret1's replica, and two 4 um fingers for MP3 and vret2's replica. The sinks of vbp1 and vbp2 are 8.25 and 7.75 um wide a finger, so that stage 1 runs at 1.03 and stage 2 at 0.97 of the unit current; these two values set the loop gain between S11 at -40 C and 1.98 V on one side and the noise figure at 85 C and 1.62 V and the core's gain at ff on the other. The long mirror fingers keep the stage currents' spread under mismatch small: in a scratch run of 16 seeds at tt, in which only these fingers differed, the sigma of S21 at 500 MHz fell from 0.63 dB with unit fingers to 0.25 dB.

No master is a diode. A PMOS source whose master is a diode sees a drain-source voltage that moves one for one with vdd while the master's does not, and at L = 0.18 um the stage currents moved about 20 % between 1.62 and 1.98 V. Each master's drain (md1, md2, md3) is instead held by an error amplifier at the level of its slaves' drains, and the amplifier's output is the line itself:

| Line | Slaves | Target | Target's source |
|---|---|---|---|
| vbp1 | MP1, the termination's PMOS | vbnb, at n1's level | a unit NMOS diode fed from vbp3m |
| vbp2 | MP2, the timer, vret1's replica | vret2, at n2's level | vret2's replica, fed from vbp3m |
| vbp3m | MP3, the level-shift and buffer masters, vret2's replica | iref | the reference |

No target is fed from its own line. A target that falls with its line leaves a second state in which the line sits at vdd with its amplifier dead, and the first cut, which took vret1 and vret2 from vbp2, found such a state at 1.62 V. Each amplifier is a five-transistor amplifier on an eighth of a unit current, with its NMOS pair in weak inversion, since the inputs sit only one NMOS VGS above vss,, sized so that the pair stays saturated at ss and 1.62 V. The line's capacitance is each loop's dominant pole: the core's bypass for vbp1 and vbp2, and a PMOS capacitor of 3.1 pF at tt on vbp3m, which sits ahead of the filter. The loop's stability is a row of its own at every corner in both ranges (bench loops).

vbp3 reaches the core through a filter of 21.9 kohm, which with the core's 4.6 pF bypass puts the line corner at 1.6 MHz at tt (23.4 kohm, 5.1 pF and 1.3 MHz at ss), so the noise of the reference and the amplifier stays off MP3; a transmission gate shorts it while pre is high. MP2's gate is fed through rg2 in the core, so vbp2 needs no filter. One-unit copies from vbp3m feed the level-shift master (a unit NMOS over four load units), the buffer's sink master and vret2's replica; a copy from vbp2 feeds vret1's. Each replica is a one-unit diode in the shape of the device its return faces, with 176 fingers of NMOS capacitor on each return, 106 pF at its bias at tt, ss and ff. With half of that the returns, at 30 ohm against R1's 84 ohm at 100 MHz, raised the loop gain at the band's low edge and S11 there with it. During the boosts the twelve extra master units on vbp1 slew 9.4 pF at tt and 10.5 pF at ss, the sum of the line bypass, MP1's gate and cc1, and vyp's NMOS capacitor gives 7.4 pF at y's level. These values are from `signoff sim benches/review/review.toml caps` at each corner.

The enable buffer is three inverters; pd is the last. While pd is high, PMOS switches hold every PMOS line and master at vdd and NMOS switches hold iref, vbnl, vbnb and the returns at vss.

## Pre pulse

Four PMOS of the master's shape in series, from vbp2, charge a 1.35 pF MIM timer with 0.16 to 0.18 of a unit current, so the pulse follows the reference. A minimum NMOS empties the timer within a few ns of en falling, so every wake gets a whole pulse. While pre is high:
- the y replica runs: four unit currents through three quarters of a load unit into a four-unit diode give in's level plus the level shift;
- 32 more units of current and diode are switched onto each return replica, so that each return's 106 pF reaches its level within pre, at the level it keeps afterwards; with eight units vret2 was still some 0.5 V short 30 ns before pre ended at ss, n2 held M3 off, and MP3's current lifted y and in, so the tone settled 26 ns after pre;
- g1 and g2 are shorted to vbp1 and vbp2 in the core, and vbp3's filter is shorted;
- lg is held low, so every wake starts in the high range.

The line boosts run for the first part of pre only. Twelve more master units, diode-connected, are switched onto vbp1, eight onto vbp2 and four onto vbp3m while boost is high, so that the lines come down from vdd within pre. A diode holds its own level, not the amplifier's, and the awake vbp1 differs from a diode's level by some 25 mV at ss, more than the amplifier's current can pull against the boost. boost therefore falls when the timer passes about a third of the supply, at a skewed inverter of its own, and the amplifiers bring each line to its awake level, with g1 and g2 still shorted to it, before pre ends. MP1 then carries its awake current in the last part of pre, so in, held at M1's diode level, stands at its awake level when the loop closes, and the tone settles within a few nanoseconds of pre's end. Every boost switch sits at a rail, where it has full gate drive.

## Range select

lgb is a three-input NAND of low_gain, preb and the buffered enable, and lg its inverse.
