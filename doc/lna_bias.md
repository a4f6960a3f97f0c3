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
| vret0, vret1, vret2 | return replicas for the input shunt, R1 and R2 |
| vyp | replica of y's awake level, during pre |
| lg, lgb | range select and its complement, to lna_range |

## Design

The iref diode feeds three NMOS mirrors of four units, each drawing four unit currents from a diode-connected PMOS master of four fingers whose shape is that of the core devices on its line (16 um fingers for MP1, 4 um for MP2 and the replicas, 2 um for MP3). vbp2 and vbp3 reach the core through 21 kohm filters, which with the core's 8 pF put the line corner near 1 MHz, so the noise of the reference and the masters stays off MP2 and MP3; a transmission gate shorts each filter while pre is high. One-finger copies from the master of vbp3 feed the level-shift master (a unit NMOS over four load units) and the buffer's sink master. Two-unit copies from the master of vbp2 feed the return replicas, two-unit diodes at the density of the stage each faces, each with a 30 pF NMOS capacitor.

The enable buffer is three inverters; pd is the last. While pd is high, PMOS switches hold every PMOS line and master at vdd and NMOS switches hold iref, vbnl, vbnb and the returns at vss.

## Pre pulse

Four PMOS of the master's shape in series, from the master of vbp2, charge a 0.8 pF MIM timer with about a quarter of the unit current, so the pulse follows the reference: 76, 126 and 50 ns at tt, ss and ff in the sign-off run, counted from en. A minimum NMOS empties the timer within a few ns of en falling, so every wake gets a whole pulse. While pre is high:
- twelve more master units are switched onto vbp1, and eight more units of current and diode onto each return replica, so the lines and returns reach their levels within pre at the levels they keep afterwards;
- the y replica runs: four unit currents through a copy of RF into a four-unit diode give in's level plus the level shift;
- lg is held low, so every wake starts in the high range.

## Range select

lgb is a three-input NAND of low_gain, preb and the buffered enable, and lg its inverse.
