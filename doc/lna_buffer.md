# lna_buffer

lna_buffer drives the 50 ohm load from the core's output node y. It is an NMOS source follower with an NMOS current sink, and a divider of two long NMOS stacks that holds out while the amplifier sleeps. The netlist is hand-written in cir/lna_buffer.spice.

The follower sits in an isolated p-well inside a deep n-well, with its body tied to out, to remove the body effect found in the design review (R6). In scratch runs of the testbench with the body moved to vss, the gain fell by 0.49 dB at tt and 0.55 dB at ss, and out fell by 43 mV at tt and 34 mV at ss. The two well junctions are part of the netlist, using the kit's parasitic diode models.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V supply, also the deep n-well |
| vss | supply | ground and substrate |
| y | input | output node of lna_core, about 1 to 1.5 kohm |
| out | output | to rfout, AC-coupled off chip by 1 nF into 50 ohm |
| vbnb | input | gate line of the sink, from a diode-connected unit NMOS in lna_bias |

## Devices

| Device | Size | Reason |
|---|---|---|
| xfollower | nfet_01v8, L 0.15 um, 40 fingers of 2 um | Carries the nearly 3 mA of swing that a -30 dBm input tone asks for at the output. Width trades gain and headroom against the capacitance at y. |
| xsink | nfet_01v8, L 0.15 um, 40 fingers of 2 um | Forty copies of the unit NMOS that sets vbnb, so its current follows the constant-gm reference. |
| xwell | pw2dn diode, 110 um sidewall | p-well to deep n-well junction at out, about 30 fF at tt. See the note on the diode model below. |
| xdeep | ps2dn diode, 224 um2, 60 um | Deep n-well of 16 um by 14 um to substrate. |
| xupper1 to xupper5 | nfet_01v8, W 0.42 um, L 15 um each | Gates at vdd, acting as one 75 um diode from vdd to out. |
| xlower1 to xlower4 | nfet_01v8, W 0.42 um, L 15 um each | Gates at vdd, acting as one 60 um triode resistor from out to vss. Its length keeps the divider current under 1 uA. |
| wire capacitors | 5 fF at y and vbnb, 10 fF at out, 1 fF at each divider node | Estimated routing load. |

## Normal operation

With y at about 1.25 V at tt, out settles near 0.40 V. The sink draws 2.77 mA at tt in the block bench, less than forty unit currents, because its drain sits at 0.40 V while the unit diode that sets vbnb sits at 0.91 V, and channel-length modulation at L 0.15 um takes the difference.

The gain from y to the 50 ohm load is set by gm times 50 ohm. Because the follower is velocity-saturated at L 0.15 um, gm grows with width more than with current. The buffer loads y with about 65 fF at 900 MHz, of which 5 fF is the wire estimate.

The first cut had thirty fingers in the follower and in the sink. In the whole amplifier the wake bench then showed the buffer compressing under the -30 dBm tone, so that the tone's gain followed the slow DC recovery of the 1 nF, and both devices were widened to forty fingers.

The sink keeps at least 0.16 V between VDS and Vdsat at ss, where out is lowest. The follower has more than 0.95 V of margin at every condition run.

## Sleep and wake

While the amplifier sleeps, lna_core holds y at vss and lna_bias pulls vbnb to vss, so the follower and the sink are both off. The divider then sets out. Its upper stack is a long diode-connected NMOS and its lower stack a long NMOS in triode, both with their gates at vdd. The sleep level is therefore close to a fixed fraction of vdd minus the NMOS threshold, and it rises and falls with process in the same sense as the working level does. While awake the divider draws 0.13 to 0.68 uA over the conditions run, against 1 to 3.3 mA in the follower.

On wake, y and vbnb rise and the follower drives out up by the difference between the two levels. The follower can source a large current, but it cannot pull out down, so the sleep level is set below the working level. The 1 nF then recovers through 50 ohm plus the follower's output resistance. Until it does, the follower carries extra current and the tone gain is slightly high. A larger step needs longer to settle, most of all at ss, where the follower current is lowest.

## Testbench

benches/block/lna_buffer.sp tests the buffer alone. It drives y through 1 kohm and feeds vbnb from a diode-connected unit NMOS with an ideal current source. The header supplies only the models, the temperature and vdd, so the deck picks the y level and the unit current from the kit's NMOS threshold-shift parameter (sw_vth0_sky130_fd_pr__nfet_01v8), as in the table below.

| Process | y level | Unit current |
|---|---|---|
| tt | 1.25 V | 90 uA |
| ss | 1.11 V | 50 uA |
| ff | 1.38 V | 135 uA |

The wake transient starts from the sleep operating point, with y at 0 V and no unit current. At 20 ns both rise to their working values with 1 ns edges, under a 10 mV tone at 500 MHz on y. The deck subtracts the load voltage from itself half a tone period earlier, which doubles the tone and cancels the slow recovery of the 1 nF, and takes the amplitude of each tone period from that difference. The settling time is the end of the last period whose amplitude is more than 0.5 dB from the mean of the last ten periods, counted from the start of the edges.

| Figure | Meaning |
|---|---|
| buffer_gain_db | AC gain from y to the 50 ohm load at 500 MHz |
| buffer_idd_ma | supply current, awake |
| out_v | DC level of out, awake |
| sink_margin_v | VDS minus Vdsat of the sink |
| follower_margin_v | VDS minus Vdsat of the follower |
| divider_awake_ua | divider current, awake |
| cin_ff | effective capacitance at y at 900 MHz, from the AC current drawn from the y source |
| sleep_out_v | DC level of out, asleep |
| sleep_idd_ua | supply current, asleep |
| divider_sleep_ua | divider current, asleep |
| wake_settle_ns | time for the tone at the load to settle within 0.5 dB |
| wake_step_v | settled out minus out asleep |

## Results

Every figure below comes from one run of benches/block/lna_buffer.sp with forty fingers, run directly with ngspice-45 outside CI, with a scratch model header for the condition named in the column. The header of each run is the kit's continuous models at the named process, with resistors and capacitors at the matching extreme (nominal at tt). `make blocks` runs the same deck through `signoff sim` at tt, ss and ff, and gives the same figures.

| Figure | Run tt, 1.8 V, 27 C | Run ss, 1.62 V, -40 C | Run ff, 1.98 V, 85 C |
|---|---|---|---|
| buffer_gain_db | -5.95 | -7.19 | -5.29 |
| buffer_idd_ma | 2.77 | 1.40 | 4.33 |
| out_v | 0.396 | 0.258 | 0.517 |
| sink_margin_v | 0.250 | 0.159 | 0.327 |
| follower_margin_v | 1.28 | 1.29 | 1.30 |
| divider_awake_ua | 0.31 | 0.31 | 0.34 |
| cin_ff | 64.8 | 69.0 | 62.6 |
| sleep_out_v | 0.279 | 0.219 | 0.339 |
| sleep_idd_ua | 0.43 | 0.35 | 0.51 |
| divider_sleep_ua | 0.43 | 0.35 | 0.51 |
| wake_settle_ns | 31 | 29 | 3 |
| wake_step_v | 0.117 | 0.039 | 0.177 |

In every run the sink keeps more than 50 mV of margin, and the tone settles within the 100 ns that ibawave architecture, Budgets, gives to the upward step of out. At ff, 85 C and 1.98 V the divider draws 0.51 uA, under its 1 uA target.

The crossings were run the same way, with the first cut of thirty fingers; they have not been repeated at forty. The ff run at 1.62 V keeps the ff y level of 1.38 V, because the core's y level does not depend on vdd.

| Figure | Run ff, 1.62 V, 85 C | Run ss, 1.98 V, -40 C | Run tt, 1.62 V, 27 C | Run tt, 1.98 V, 27 C |
|---|---|---|---|---|
| buffer_gain_db | -6.45 | -8.25 | -7.13 | -6.93 |
| buffer_idd_ma | 3.22 | 1.06 | 2.06 | 2.08 |
| out_v | 0.499 | 0.270 | 0.389 | 0.404 |
| sink_margin_v | 0.310 | 0.171 | 0.242 | 0.257 |
| follower_margin_v | 0.952 | 1.64 | 1.11 | 1.46 |
| cin_ff | 52.2 | 55.5 | 53.5 | 52.6 |
| sleep_out_v | 0.253 | 0.306 | 0.238 | 0.324 |
| divider_sleep_ua | 0.31 | 0.63 | 0.32 | 0.55 |
| wake_settle_ns | 55 | 81 | 87 | 27 |
| wake_step_v | 0.245 | -0.036 | 0.151 | 0.079 |

## Open items

The buffer gain misses the budget of -6.0 dB at the worst corner in ibawave architecture, Budgets. It is -5.95 dB at tt and -7.19 dB at ss, and it spreads by 1.9 dB between ss and ff. The whole amplifier still keeps S21 within 1.5 dB across corners, because the core's gain varies the other way.

The buffer alone puts about 65 fF on y, so the y pole sits below the 2 GHz goal of ibawave architecture, Budgets. The in-to-y phase lag at 900 MHz is 49 degrees at tt against the 40 degree budget. S11 still meets its limit because of the input capacitor described in the lna_core netlist.

At ss, -40 C and 1.98 V, out asleep sits 36 mV above its working level, because the sleep level rises with vdd and the working level does not. The tone still settles in 81 ns there. Lowering the divider ratio to cure this would lengthen the wake step at ss and 1.62 V, so the ratio was left as it is.

## Design notes

The first sleep operating points came out wrong. With an ideal 0.3 V keeper through 1 Mohm at tt, out solved at -0.39 V although no device drew the missing current, and the p-well diode alone on the same keeper gave a singular matrix at out. The cause is the kit's well-diode card. Its rs of 900e-12 gives a sensible resistance only if area is in square metres, but ngspice takes area in square micrometres, as the capacitance terms of the same card expect. A bottom area of 80 um2 then leaves about 1e-11 ohm in series with the junction, and its round-off error is large next to the sub-microampere currents at out. The fix models the p-well junction with a token area of 0.1 um2 and a sidewall of 110 um, which matches the capacitance of the full 10 um by 8 um well within 3% at tt, ss and ff with out at 0.4 V. The deep n-well diode keeps its true area because its rs sits on the vss side, where both terminals are held by supplies.

An nfet_01v8 of W 0.42 um and L 20 um returns NaN at ss and -40 C in ngspice-45, which stopped the first divider trials. The divider uses 15 um devices, which solve at every condition above.
