# lna_buffer

lna_buffer drives the 50 ohm load from the core's output node y. An NMOS source follower sources the load current, and an NMOS sink pulls it. The sink's gate is AC-coupled to n2, the core's stage-2 output, which swings in antiphase to y, so the sink current rises as out falls and the stage works push-pull instead of class A. A divider of two long NMOS stacks holds out while the amplifier sleeps. The netlist is hand-written in cir/lna_buffer.spice.

The follower sits in an isolated p-well inside a deep n-well, with its body tied to out, which removes the body effect that the design review found. The two well junctions are part of the netlist as the kit's parasitic diodes.

The antiphase sink was chosen over a flipped voltage follower, by reasoning and without a flipped-follower run. A flipped follower sources no more than its bias current, so it stays class A on the half that drives out upward. Its gain near 1 makes out swing further than this stage does for the same y, against the same low level of out, and its local loop would have to be kept stable at 900 MHz. The antiphase sink uses a signal that the core already makes, adds no device to the stack and has no loop of its own.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V supply, also the deep n-well |
| vss | supply | ground and substrate |
| y | input | output node of lna_core, about 600 ohm |
| n2 | input | stage-2 output of lna_core, in antiphase to y, about 150 ohm |
| out | output | to rfout, AC-coupled off chip by 1 nF into 50 ohm |
| vbnb | input | bias of the sink, from a diode-connected unit NMOS in lna_bias |

## Devices

| Device | Size | Reason |
|---|---|---|
| xfollower | nfet_01v8, L 0.15 um, 14 fingers of 7 um | The model's VGS stops falling with finger width near 7 um, 15 to 25 mV below that of 2 um fingers of the same total width. The width is held so that y is loaded no more than by the first circuit's follower. |
| xsink | nfet_01v8, L 0.15 um, 40 fingers of 2 um | Forty copies of the unit NMOS that sets vbnb, so its current follows the constant-gm reference. More current raises the follower's VGS and costs swing. |
| xcouple | cap_mim_m3_1, 22.4 um by 22.4 um | 1 pF, about 7 times the load that the sink's gate puts on n2, so the sink takes about 0.88 of n2's swing. With 2 pF the fuller drive lowered the chain model's IIP3. The top plate is on n2, so the bottom plate's parasitic sits on the gate. |
| xfeed | res_high_po, W 0.35 um, L 5 um | About 5.9 kohm at tt. It feeds vbnb to the gate and sets the corner with xcouple. |
| xwell | pw2dn diode, 120 um sidewall | p-well to deep n-well junction at out, about 33 fF. See the design notes on the diode model. |
| xdeep | ps2dn diode, 182 um2, 54 um | Deep n-well of 14 um by 13 um to substrate. |
| xupper1 to xupper11 | nfet_01v8, W 0.42 um, L 15 um each | Gates at vdd, acting as one 165 um diode from vdd to out. |
| xlower1 to xlower3 | nfet_01v8, W 0.42 um, L 15 um each | Gates at vdd, acting as one 45 um triode resistor from out to vss. |
| wire capacitors | 5 fF at y, n2 and vbnb, 3 fF at the sink's gate, 10 fF at out, 1 fF at each divider node | Estimated routing load. |

## Normal operation

Out sits one VGS of the follower below y. With y at 1.06 V at tt, out settles at 0.285 V, and the follower carries 2.13 mA at a VGS of 0.774 V. The sink's gate sits at vbnb, so its 40 fingers run at the unit's gate voltage, but with their drain at out rather than at vbnb they carry 28 unit currents at tt, not 40. Channel-length modulation at L 0.15 um takes the difference.

Above the corner of xcouple and xfeed the sink's gate follows n2. A rise of y raises the follower's current and lowers the sink's, and both changes push current into the load. The gain from y to the load is therefore higher than a follower's alone. It is -3.85 dB at tt with n2 at 1/2.5 of y and -4.44 dB at 1/3.5, the weakest ratio the core is expected to give. The same corner, 20.8 MHz at tt, filters the noise of vbnb, which by first-order calculation reaches the sink about 20 dB down at 200 MHz.

The buffer loads y with 63.1 fF at tt. A scratch AC run of the follower alone at its tt operating point puts 24 fF between gate and drain, which out does not bootstrap, and 95 fF between the gate and the source and body, which out bootstraps by the stage's gain, leaving about a third. The rest is the 5 fF wire estimate. The buffer loads n2 with 131 fF through xcouple, of which the sink's own gate capacitance at its operating point is 62 fF in a scratch run at tt.

Under a large tone the stage clips at the bottom of out's swing. As y falls, out falls toward vss while the sink must take the load current, and the sink leaves saturation when out comes within its VDS at saturation of vss. Out's level is y less the follower's VGS, and at ss, -40 C that VGS is 0.82 V, near the threshold of the kit's NMOS. The swing therefore depends on y's level far more than on the follower's width (see The level of y).

## The stack at ss

The design budgets MP3's saturation voltage above y, y's peak swing, the follower's VGS, out's peak swing and the sink's saturation voltage to add to at most 1.55 V at ss, 1.62 V and -40 C. buffer_stack_v is the buffer's part of that sum with y's swing at 0.3 V peak. It adds 0.3 V, the follower's VGS, 0.3 V times the small-signal gain and the sink's saturation voltage. MP3's saturation voltage below comes from a scratch operating-point run of the whole amplifier with the first cut of the retargeted core and bias, `signoff sim` at each corner through a deck that is not part of the project.

| Corner | MP3 saturation voltage | buffer_stack_v | Sum | Supply | Supply less sum |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.278 V | 1.402 V | 1.680 V | 1.80 V | 0.120 V |
| ss, 1.62 V, -40 C | 0.202 V | 1.405 V | 1.607 V | 1.62 V | 0.013 V |
| ff, 1.98 V, 85 C | 0.354 V | 1.402 V | 1.756 V | 1.98 V | 0.224 V |

At ss the sum exceeds the 1.55 V budget by 57 mV. The core places y at 1.00 V at ss, which leaves 0.62 V above y for 0.50 V of need there, and 1.00 V below y for 1.10 V of need. The stack fits within the 1.62 V supply only with y near 1.10 V, and within the 1.55 V budget only with a buffer share about 60 mV smaller.

## Sleep and wake

While the amplifier sleeps, lna_core holds y at vss and lna_bias pulls vbnb to vss, so the follower and the sink are both off. xfeed takes the sink's gate to vss with vbnb. The divider then sets out. Its upper stack is a long diode-connected NMOS and its lower stack a long NMOS in triode, both with their gates at vdd, so the sleep level follows the NMOS threshold as the working level does. The sleep level also rises with vdd, and the working level does not, so the ratio of 11 devices over 3 is set by ss at 1.98 V and -40 C, where out asleep is 0.137 V against 0.188 V awake. The divider draws 0.33 uA asleep at ff and 85 C, and at most 0.36 uA awake in the runs below.

On wake, y, n2 and vbnb rise, and the follower drives out upward by the difference between the two levels. The sink's gate receives n2's rise through xcouple at once and then settles to vbnb with the time constant of the coupling corner, about 8 ns at tt. The 1 nF then recovers through 50 ohm and the follower's output resistance. Until it does, the follower carries extra current and the tone's gain is off, so a larger step takes longer to settle.

## Testbench

benches/block/lna_buffer.sp tests the buffer alone, with ideal sources in the bench only. It drives y through 600 ohm and n2 through 150 ohm in antiphase, and feeds vbnb from a diode-connected unit NMOS with an ideal current source and 2 pF. The header supplies only the models, the temperature and vdd, so the deck picks the levels from the kit's NMOS threshold-shift parameter (sw_vth0_sky130_fd_pr__nfet_01v8). The parameter ylift adds to y's level and is 0 unless a run sets it with `--at ylift=...`.

| Process | y level | n2 level | Unit current |
|---|---|---|---|
| tt | 1.06 V | 0.99 V | 76 uA |
| ss | 1.00 V | 0.93 V | 57 uA |
| ff | 1.15 V | 1.07 V | 100 uA |

n2 is driven at 1/2.5 of y's amplitude throughout, except for buffer_gain_weak_db. The large-signal figures come from nine fixed-step transients of 300 ns with 20 ps steps, one at each source amplitude from 0.02 V to 0.8 V. Each takes the fundamental at 500 MHz of y and of the load over the last ten periods, after six time constants of the 1 nF into 50 ohm, so that out's mean has settled where the rectified current leaves it. The deviation from the gain at 0.02 V is interpolated linearly in y's amplitude at the node. A run in which no level compresses by 1 dB is voided by an error line.

The wake transient starts from the sleep operating point, with y, n2 and the unit current at zero. At 20 ns all three rise to their working values with 1 ns edges, under a 10 mV tone at 500 MHz on y and its antiphase copy on n2. The deck subtracts the load voltage from itself half a tone period earlier, which doubles the tone and cancels the slow recovery of the 1 nF, and takes the amplitude of each tone period from that difference. The settling time is the end of the last period whose amplitude is more than 0.5 dB from the mean of the last ten periods, counted from the start of the edges.

| Figure | Meaning |
|---|---|
| buffer_gain_db | AC gain from y to the 50 ohm load at 500 MHz, n2 at 1/2.5 of y |
| buffer_gain_weak_db | the same with n2 at 1/3.5 of y |
| buffer_idd_ma | supply current, awake |
| out_v | DC level of out, awake |
| follower_vgs_v | VGS of the follower |
| sink_vdsat_v | VDS at saturation of the sink |
| sink_margin_v | VDS minus VDS at saturation of the sink |
| follower_margin_v | the same for the follower |
| cin_ff | effective capacitance at y at 900 MHz, from the AC current drawn from the y source |
| cn2_ff | the same at n2 |
| coupling_corner_mhz | frequency where the gain from n2 to the sink's gate is 3 dB below its value at 1 GHz |
| compress_03_db | large-signal gain less small-signal gain at 0.3 V peak on y |
| compress_04_db | the same at 0.4 V peak |
| y_p1db_v | y's peak amplitude at 1 dB of compression |
| buffer_stack_v | the buffer's part of the stack at 0.3 V peak on y |
| divider_awake_ua | divider current, awake |
| sleep_out_v | DC level of out, asleep |
| sleep_idd_ua | supply current, asleep |
| divider_sleep_ua | divider current, asleep |
| wake_settle_ns | time for the tone at the load to settle within 0.5 dB |
| wake_step_v | settled out minus out asleep |
| wake_lowest_v | lowest one-period mean of out after the edges, less out asleep |

## Results

Every figure below is from the schematic, one run of the deck each through `signoff sim benches/review/review.toml lna_buffer_block -j 2`, with `--corner tt`, `--corner ss` and `--corner ff` for the first table. `make blocks` runs the same deck at tt, ss and ff. The tables were written from the runs' output, not typed, but by a one-off script that is not part of the project.

| Figure | tt, 1.8 V, 27 C | ss, 1.62 V, -40 C | ff, 1.98 V, 85 C |
|---|---|---|---|
| buffer_gain_db | -3.85 | -4.45 | -3.26 |
| buffer_gain_weak_db | -4.44 | -5.04 | -3.84 |
| buffer_idd_ma | 2.13 | 1.47 | 2.99 |
| out_v | 0.285 | 0.178 | 0.417 |
| follower_vgs_v | 0.774 | 0.821 | 0.731 |
| sink_vdsat_v | 0.133 | 0.102 | 0.162 |
| sink_margin_v | 0.148 | 0.074 | 0.250 |
| follower_margin_v | 1.42 | 1.37 | 1.46 |
| cin_ff | 63.1 | 66.8 | 59.6 |
| cn2_ff | 131 | 133 | 132 |
| coupling_corner_mhz | 20.8 | 17.2 | 25.9 |
| compress_03_db | -0.71 | -1.45 | -0.28 |
| compress_04_db | -1.23 | -2.01 | -0.58 |
| y_p1db_v | 0.356 | 0.235 | 0.503 |
| buffer_stack_v | 1.399 | 1.403 | 1.399 |
| divider_awake_ua | 0.19 | 0.18 | 0.19 |
| sleep_out_v | 0.125 | 0.098 | 0.152 |
| sleep_idd_ua | 0.27 | 0.23 | 0.33 |
| divider_sleep_ua | 0.27 | 0.23 | 0.33 |
| wake_settle_ns | 29 | 45 | 19 |
| wake_step_v | 0.159 | 0.080 | 0.265 |
| wake_lowest_v | 0.066 | 0.038 | 0.107 |

The crossings were run with `--corner ss --at vdd=1.98` and `--corner ff --at vdd=1.62`. The deck keeps each process's y level, because the core's y level does not depend on vdd.

| Figure | ss, 1.98 V, -40 C | ff, 1.62 V, 85 C |
|---|---|---|
| buffer_gain_db | -4.32 | -3.44 |
| buffer_gain_weak_db | -4.91 | -4.04 |
| buffer_idd_ma | 1.49 | 2.95 |
| out_v | 0.188 | 0.398 |
| follower_vgs_v | 0.811 | 0.750 |
| sink_vdsat_v | 0.102 | 0.162 |
| sink_margin_v | 0.084 | 0.231 |
| follower_margin_v | 1.72 | 1.11 |
| cin_ff | 65.7 | 61.3 |
| cn2_ff | 133 | 131 |
| coupling_corner_mhz | 17.2 | 25.9 |
| compress_03_db | -1.37 | -0.31 |
| compress_04_db | -1.95 | -0.63 |
| y_p1db_v | 0.245 | 0.488 |
| buffer_stack_v | 1.395 | 1.414 |
| divider_awake_ua | 0.36 | 0.09 |
| sleep_out_v | 0.137 | 0.113 |
| sleep_idd_ua | 0.40 | 0.20 |
| divider_sleep_ua | 0.40 | 0.20 |
| wake_settle_ns | 49 | 19 |
| wake_step_v | 0.051 | 0.285 |
| wake_lowest_v | 0.030 | 0.114 |

In every run the gain meets -5.5 dB at tt and -6.0 dB at ss, with n2 at either ratio, and the current stays under 3.4 mA at tt. Out asleep sits below its working level and out never falls below its sleep level after the edges. The supply current asleep is 0.33 uA at ff and 85 C, under 1 uA. The swing does not meet its targets of 0.4 V peak at tt and 0.3 V peak at ss.

A scratch copy of the deck with the first circuit's buffer, its sink's gate tied to vbnb through 1 ohm and n2 left on a 1 fF capacitor so that it fits the new ports, gave a gain of -6.46 dB, 2.05 mA, 65.4 fF at y and y_p1db_v of 0.242 V at tt, and -7.25 dB, 68.4 fF and 0.183 V at ss.

## The level of y

The same deck was run with y raised by `--at ylift=0.05` and `--at ylift=0.1`, at tt and at ss.

| Figure | tt, y 1.06 V | tt, y 1.11 V | tt, y 1.16 V | ss, y 1.00 V | ss, y 1.05 V | ss, y 1.10 V |
|---|---|---|---|---|---|---|
| out_v | 0.285 | 0.329 | 0.374 | 0.178 | 0.222 | 0.267 |
| buffer_gain_db | -3.85 | -3.73 | -3.63 | -4.45 | -4.17 | -3.99 |
| cin_ff | 63.1 | 62.4 | 61.7 | 66.8 | 65.1 | 63.9 |
| compress_03_db | -0.71 | -0.50 | -0.36 | -1.45 | -1.09 | -0.78 |
| compress_04_db | -1.23 | -0.95 | -0.73 | -2.01 | -1.67 | -1.32 |
| y_p1db_v | 0.356 | 0.410 | 0.463 | 0.235 | 0.286 | 0.341 |
| sink_margin_v | 0.148 | 0.193 | 0.237 | 0.074 | 0.118 | 0.163 |

Interpolated between these runs, both swing targets are met with y about 40 mV higher at tt and about 65 mV higher at ss than the levels the core now gives. Every 50 mV on y adds about 0.05 V to y_p1db_v. Widening the follower does much less (Design notes, Compression at the bottom of out's swing).

## In the whole amplifier

A scratch copy of the project with the first cut of the retargeted lna_core and lna_bias, which is not part of the project, was run through `signoff sim signoff/ibawave.toml BENCH --corner C --samples 0 -j 2`, once with this buffer and once with the first circuit's.

| Figure | tt, this buffer | tt, first buffer | ss, this buffer | ss, first buffer | ff, this buffer | ff, first buffer |
|---|---|---|---|---|---|---|
| s21_500m_db | 17.57 | 14.03 | 16.27 | 12.64 | 17.73 | 13.82 |
| s11_max_db | -10.65 | -11.87 | -8.74 | -9.89 | -11.51 | -12.42 |
| k_min | 3.72 | 5.54 | 3.90 | 5.86 | 3.87 | 5.87 |

At tt the noise bench gave nf_max_db of 5.99 dB with this buffer against 7.80 dB with the first, and the wake bench gave a -30 dBm tone's gain of 17.27 dB against 13.49 dB (15.60 dB against 11.58 dB at ss). wake_ns was 319 ns at tt and 451 ns at ss with this buffer, and 361 ns and 553 ns with the first, all over the 250 ns limit on that first cut.

S11 at ss moves from -9.89 dB to -8.74 dB, past the -9 dB limit, although the load on y is no larger than the first circuit's. In further scratch runs at ss the coupling of n2 alone accounts for about 0.5 dB of it. With xcouple shrunk to a negligible capacitor S11 was -9.31 dB, and with the sink at 24, 32 or 40 fingers or xcouple at 0.5 pF it stayed between -8.74 and -8.83 dB. The rest was not isolated.

In the wake run at ss, out fell from its sleep level of 0.098 V to 0.027 V during pre. That first cut still holds y at vss through pre, while vbnb rises and n2 overshoots to 1.23 V, so the sink is on and its gate is kicked above vbnb with no follower current to oppose it.

## Open items

- y_p1db_v is 0.353 V at tt and 0.233 V at ss on the block bench, against 0.4 V and 0.3 V.
- The stack at ss adds to 1.607 V against the 1.55 V budget.

Neither holds back the whole amplifier of the present revision. With the core's loop gain near 12, stage 2 push-pull and the feedback capacitor across RF, the sign-off run named in the README gives an input P1dB of -24.4 dBm at ss against the -25 dBm row and S11 of -13.3 dB at ss, and y is held at its replica level during pre, so out no longer falls then. The whole-amplifier figures in the section above are from the first cut of the core and were not rerun.

## Design notes

Each design failure met while this buffer was built, with its cause and fix. The attempts below were scratch runs of the block deck in ngspice-45 with signoff's corner headers and start-up file, on intermediate netlists that are not kept.

### Sleep level above the working level

The first divider, 5 over 4 as in the first circuit, was kept while the follower was widened. At ss the working level of out fell to 0.189 V, below the sleep level of 0.220 V, so on wake out stepped 30 mV downward, which the follower cannot drive. The divider was re-ratioed to 11 over 3, which puts the sleep level 51 mV under the working level at ss, 1.98 V and -40 C, the worst case.

### Compression at the bottom of out's swing

The stage clips at ss near 0.23 V peak on y. In one scratch transient at ss with 0.3 V peak on y, an intermediate design with 120 fingers of 2 um and 62 sink fingers took out down to 0.068 V at the negative peak, where the follower carried 0.09 mA and the sink 3.4 mA. Four attempts were made on the buffer alone. A follower of 28 fingers of 7 um gave 0.402 V at tt and 0.270 V at ss, but loaded y with 107 fF at tt, and S11 of the whole amplifier fell to -7.36 dB at ss. A follower of 240 fingers of 2 um reached 0.296 V at ss with 210 fF at y. The sink at 24 to 62 fingers and xcouple from 0.25 pF to 2 pF moved y_p1db_v at ss by no more than 0.04 V, with the best near 40 fingers. An ideal current of 0.3 or 0.6 mA fed into out, to lower the follower's current and VGS, added no more than 0.02 V at ss. The follower was returned to the first circuit's load on y, and the shortfall is left to y's level (Open items).

### Wake slowed by the sink's gate

With xfeed at L 10.5 um, the coupling corner was 5.9 MHz at tt and 4.9 MHz at ss, a time constant near 30 ns at ss. The gate followed vbnb's slow rise in the bench with that lag, and the tone took 87 ns to settle at ss. xfeed was cut to L 5 um, about 5.9 kohm, which moves the corner to 10.5 MHz at tt and 8.7 MHz at ss and brings the settling to 57 ns at ss.

### Sink drive and the chain's IIP3

With xcouple at 2 pF the sink's gate took nearly all of n2's swing. When MP2 and MP3 were widened for their headroom at the hot, low-supply crossing, stage 2's gain rose and stage 3's fell, so n2 swung more for the same swing at y, and the chain model's IIP3 at tt fell from -9.7 to -10.4 dBm on the schematic. With xcouple at 1.4 pF it was -9.6 dBm and at 1 pF -8.2 dBm, each from one scratch run of the model bench at tt on the schematic. xcouple is now 1 pF, which puts the coupling corner at 20.8 MHz at tt and 17.2 MHz at ss.

### Well diode model

The first sleep operating points of the first circuit came out wrong. The cause is the kit's well-diode card. Its rs of 900e-12 gives a sensible resistance only if area is in square metres, but ngspice takes area in square micrometres, as the capacitance terms of the same card expect. A true bottom area leaves about 1e-11 ohm in series with the junction, and its round-off error is large next to the sub-microampere currents at out. The p-well junction is therefore modelled with a token area of 0.1 um2 and a sidewall of 120 um, worked out from the card's cj and cjsw to match the capacitance of a 10 um by 9 um well at 1.5 V of reverse bias. That match was calculated and has not been checked by a run for this well. The deep n-well diode keeps its true area, because its rs sits on the vss side, where both terminals are held by supplies.

### Long divider devices

An nfet_01v8 of W 0.42 um and L 20 um returns NaN at ss and -40 C in ngspice-45, which stopped the first circuit's divider trials. The divider uses 15 um devices, which solve at every condition above.
