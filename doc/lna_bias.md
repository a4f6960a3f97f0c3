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

The iref diode, a finger of 8 um by 0.6 um, feeds three NMOS mirrors of two such fingers, each drawing two unit currents from a diode-connected PMOS master of two fingers whose shape is that of the core devices on its line (16 um fingers for MP1, 4 um for MP2, MP3 and the replicas). The long mirror fingers keep the stage currents' spread under mismatch small: in a scratch run of 16 seeds at tt, in which only these fingers differed, the sigma of S21 at 500 MHz fell from 0.63 dB with unit fingers to 0.25 dB. vbp3 reaches the core through a filter of 21.9 kohm, which with the core's 5.6 pF bypass puts the line corner at 1.3 MHz at tt (23.4 kohm, 5.8 pF and 1.2 MHz at ss), so the noise of the reference and the master stays off MP3; a transmission gate shorts it while pre is high. MP2's gate is fed through rg2 in the core, so vbp2 needs no filter. One-finger copies from the master of vbp3 feed the level-shift master (a unit NMOS over four load units) and the buffer's sink master. One-finger copies from the master of vbp2 feed the return replicas, one-unit diodes in the shape of the device each return faces, with 88 fingers of NMOS capacitor on vret1 and on vret2, 53 pF each at their bias at tt, ss and ff. During pre the twelve extra master units on vbp1 slew 9.3 pF at tt and 10.2 pF at ss, the sum of the line bypass, MP1's gate and cc1, and vyp's NMOS capacitor gives 7.4 pF at y's level. These values are from `signoff sim benches/review/review.toml caps` at each corner.

The enable buffer is three inverters; pd is the last. While pd is high, PMOS switches hold every PMOS line and master at vdd and NMOS switches hold iref, vbnl, vbnb and the returns at vss.

## Pre pulse

Four PMOS of the master's shape in series, from the master of vbp2, charge a 1.35 pF MIM timer with 0.16 to 0.18 of a unit current, so the pulse follows the reference: 93, 135 and 67 ns at tt, ss and ff in the sign-off run, counted from en. A minimum NMOS empties the timer within a few ns of en falling, so every wake gets a whole pulse. While pre is high:
- twelve more master units are switched onto vbp1, eight onto vbp2, and eight more units of current and diode onto each return replica, so the lines and returns reach their levels within pre at the levels they keep afterwards; every boost switch sits at a rail, where it has full gate drive;
- the y replica runs: four unit currents through three quarters of a load unit into a four-unit diode give in's level plus the level shift;
- lg is held low, so every wake starts in the high range.

## Range select

lgb is a three-input NAND of low_gain, preb and the buffered enable, and lg its inverse.
