# Chain model

ibawave/model.py is the chain's small-signal and weakly nonlinear model. It gives S21, S11, the noise figure, IIP3 for tones at 500 and 510 MHz and the input P1dB, in both gain ranges, from coefficients that block simulations produce at the corner being judged. The model bench (`model` in signoff/ibawave.toml) runs those simulations, fits the model, runs the whole chain once on transistors and prints the figures, so that row model_agree compares the two at every corner.

## Equations

Each block is described from its ports, each held at its operating point: lna_core from in, n1, n2 and y, lna_buffer from y, n2 and out, and lna_range from in, n1 and n2. Its short-circuit admittance matrix Y holds the named quantities of the plan. For the core, Y(n1, in) is stage 1's transconductance gm1 (M1 and MP1 together), Y(n2, n1) is gm2 and Y(y, n2) is gm3, each diagonal entry is a node's load conductance and capacitance, and -Y(in, y) is the feedback admittance 1/RF + jwCf. The off-diagonal entries that remain are the couplings between nodes, the gate-drain capacitances among them.

The chain is Kirchhoff's current law at in, n1, n2, y and out. The blocks' matrices add at the nodes that they share. The source, 50 ohm behind the 100 pF input capacitor, adds its admittance at in and drives a current there, and the load, 1 nF into 50 ohm, adds its own at out. Solving the nodal matrix gives every node voltage, so the loop gain's phase reaches the input admittance without a separate term, and

- S21 = 2 V(load) / E for a source EMF E,
- S11 from the impedance that the source sees behind its 50 ohm,
- the noise figure as the noise at the load from every noise current, over the part from the source's 50 ohm at 290 K.

The noise currents are each block's short-circuit noise at its held ports. RF's thermal noise, 4kT/RF at the simulation's temperature, is taken out of the in and y figures and put back as one branch current from in to y, because it reaches the two nodes with opposite signs.

The nonlinearity is a cubic for each stage's output current in the voltages that it depends on, beyond the linear part already in Y: stage 1's current into n1 in the voltages at in and n1, stage 2's into n2 in n1 and n2, stage 3's into y in n2 and y, and the buffer's into out in y, n2 and out. Every square and cubic product of those voltages is a term, so the output conductance's own curvature and the cross terms between input and output are in the model as well as the transconductance's. The two-tone products follow from the method of nonlinear currents. The first-order node voltages at 500 and 510 MHz drive second-order currents at their sum and difference frequencies, these and the first order drive the third-order current at 490 MHz, and each is solved through the nodal matrix at its own frequency. A term's factors take the voltages that make up its product in every distinct order, which gives the usual factors of 2 and 3. IIP3 is the available power of one tone at which the extrapolated third-order product at the load equals the fundamental. The input P1dB is the power at which the third-order part of the fundamental reaches 1 dB's worth of the first-order part, taken as opposing it whatever its phase.

## Block simulations

The bench runs at the corner that signoff gives it, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so lna_core is its extracted netlist and the other blocks their schematics.

| Run | What it gives |
|---|---|
| the whole chain, .op and AC at 500 MHz | the operating point of every port and bias line, and S21 on transistors |
| each block with its ports held, AC at 10 MHz, 490 to 520 MHz and 1000 to 1020 MHz | Y, one copy of the block for each driven port |
| each block with its ports held, .noise at 500 MHz | the short-circuit noise current at each port |
| lna_core and lna_buffer with each stage's ports swept together, at 50, 37 and 29 MHz | the cubic of each stage, fitted by least squares over 180 ns with a term in each port's slope for the capacitive current |
| lna_range held in each state of lg | Y and noise of the shunts in the high and the low range |

Every bias line is held at its level from the chain's operating point, and lg and lgb are set to the rails for the low range. The sweep amplitudes, 20 mV at in, 60 mV at n1, 100 mV at n2 and 150 mV at y, are near each node's swing at the input P1dB. The bench exits non-zero when ngspice fails or a record is missing or unreadable.

## Limits of the model

- The coefficients are quasi-static, and the second-order voltage at zero frequency is taken from the blocks at 10 MHz, since the coupling capacitors and the replicas make the blocks' DC admittance meaningless here.
- The bias lines are held by ideal sources in the block runs, so their noise and their response to the signal are not in the model. The wire estimates between blocks in cir/ibawave.spice are not in it either.
- lna_range is linear in the model, so the low range's P1dB is that of the core and buffer behind the low range's gains.
- A cubic predicts compression only near its onset, where the fifth-order terms and the bias shift are still small.

## Figures

From `signoff run signoff/ibawave.toml` (the model bench's command.log at each corner), written by `make results` (ibawave.characterise --record):

<!-- model -->
| Figure | tt | ss | ff |
|---|---|---|---|
| S21 at 500 MHz, whole chain on transistors | 17.3 dB | 17.9 dB | 16.5 dB |
| S21 at 500 MHz, model | 17.2 dB | 17.9 dB | 16.4 dB |
| Size of the model's error | 0.05 dB | 0.0552 dB | 0.0446 dB |
| S11 at 500 MHz, model | -20.2 dB | -14.6 dB | -32.6 dB |
| Noise figure at 500 MHz, model | 3.54 dB | 2.87 dB | 4.2 dB |
| IIP3, tones at 500 and 510 MHz, model | -9.13 dBm | -12.2 dBm | -6.42 dBm |
| Input P1dB at 500 MHz, model | -19.3 dBm | -22.6 dBm | -16.4 dBm |
| S21 at 500 MHz, low range, model | 4.98 dB | 6.06 dB | 3.82 dB |
| Noise figure at 500 MHz, low range, model | 17 dB | 15.3 dB | 18.5 dB |
| Input P1dB at 500 MHz, low range, model | -6.39 dBm | -10.9 dBm | -3.13 dBm |
| Stage 1 transconductance, M1 and MP1 | 80.4 mS | 76.4 mS | 86.5 mS |
| Stage 2 transconductance, M2 and MP2 | 18.7 mS | 17.7 mS | 20.6 mS |
| Stage 3 transconductance, M3 | 4.53 mS | 4.67 mS | 4.56 mS |
| Feedback resistance | 502 ohm | 553 ohm | 445 ohm |
| Feedback capacitance, Cf with the core's own | 313 fF | 352 fF | 276 fF |
| Gain A from in to y, from the stages alone | 11.7 | 14.6 | 9.26 |
<!-- end model -->

Against the transistors, the model's S21 is within 0.06 dB at each corner. The two-tone record on transistors (doc/twotone.md) was made on an earlier revision, before MP2's and MP3's units were widened and the buffer's coupling halved, so its IIP3 is not set beside the model's here. The model's P1dB reads 1.6 to 3.0 dB above the compression bench's in the high range (-21.8, -24.2 and -19.4 dBm at tt, ss and ff in the sign-off run) and 3.1 to 4.7 dB above the bench's -10.6, -14.0 and -7.9 dBm in the low range, so the model is not used for compression. The stages' output and cross terms matter here: with the transconductances' own cubics alone, an earlier form of the model read 3.4 dB above the transistors' IIP3 at tt.

The planted fault tests/faults/buffer_sink_net.patch feeds the buffer's sink from n1 instead of n2 in cir/ibawave.spice. The whole chain then loses about 5 dB of S21 at tt (11.6 dB against the model's 16.7 dB, from `signoff sim signoff/ibawave.toml model --corner tt` on a copy with the patch applied), while the model, built from the blocks, does not share the slip, so model_agree fails. The sign-off run's faults check applies the patch and finds the row failed.
