Design review
=============

The design went through a review before circuit work, and a second reading of it raised
three further cases. Each row gives the failing case, its severity, the fix taken into the design (or the
reason for none) and the bench or run that covers it. Rows R1 to R11 are from the first review;
rows Q1 to Q3 are from the second; rows D1 to D3 were found while the first circuit was simulated. Rows S1 to S8 are from the review of
the first circuit and T1 to T5 from the review of the revised design; their figures are from the sign-off run named
in the README, except the operating point's and the capacitors', which are from the review benches (doc/review_runs.md). Rows L1 to L8 were met while the core was drawn; their figures are from runs on
intermediate drawings, except where a row of the sign-off run is named. Rows U1 to U9 are from the review of the drawn amplifier and V1 to V4 from the review of the third
plan; rows W1 to W6 were met while the low range was rebuilt and the core drawn again. Rows X1 to X4 are from the review of the low range at the rails and Y1 to Y5 from the review of the fourth plan; rows Z1 to Z4 were met while the stage currents were held against the supply, and row Z5 at the crossings of passives against transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Noise at y and on the bias lines was missing from the budget. A current at y refers to the
       input through only A0/RF, and an unbypassed vbp2 adds about 1.6 to the noise factor.
     - serious
     - Node-by-node noise budget. Every PMOS gate line carries 8 pF of MIM bypass inside the core,
       which with its master's 1/gm puts the line corner near 25 MHz. MP1's gate is fed through
       rg1 and cc1, a 7 MHz high-pass.
     - noise bench at every corner (rows nf_band, nf_typ); per-device contributions at 200 and
       900 MHz by ``make review``
   * - R2
     - Both coupling capacitors slew on wake, so a budget of RC settling missed 250 ns.
     - serious
     - Defined sleep state: y held at vss by pd, out held near its level by the buffer's divider.
       During pre, M1 is diode-connected through a wide switch, so MP1 charges the 100 pF, and y is
       held low so that out is only ever driven up.
     - wake bench from the en-low state (row wake); the start from in and y high by ``make review``
   * - R3
     - After en fell, y stayed high and the follower kept charging the 1 nF, so the off current
       depended on when it was read.
     - serious
     - y is pulled to vss as soon as pd rises.
     - supply bench, off current at 1, 10 and 100 us (row idd_off on the last)
   * - R4
     - With poles at 1.3 and 2.5 GHz the in-to-y phase reached 63 degrees at 900 MHz and S11 was
       -7.4 dB.
     - serious
     - Poles placed by sizing (n1 and n2 loads of 200 ohm, stage 3 of eight units). A 1 pF
       capacitor at the input cancels the remaining inductive part of the input admittance across
       the band.
     - sparam at every corner (row s11_band, with S11 and Re(Zin) at 900 MHz printed); gain
       and lag from in to y at 900 MHz by ``make review`` (the lag is 49 degrees at tt, over the
       40 degree budget, and S11 meets its limit through the input capacitor instead)
   * - R5
     - With some passive sources the loop oscillates, so K falls below 1.
     - serious
     - The input capacitor returns through about 100 ohm, which loads the input above 2 GHz where the
       loop still has gain. Without it K fell to 0.05 near 4 GHz (D1).
     - sparam k_min and delta_max at every corner (rows stab_k, stab_delta)
   * - R6
     - Body effect left the follower at -5.6 to -6.7 dB and S21 marginal at ss.
     - serious
     - Follower body tied to out in an isolated p-well with its well diodes modelled; the core's gain
       is well above the budget, so S21 keeps margin.
     - buffer block bench at three corners; sparam at ss (rows s21_band, s21_mid)
   * - R7
     - A resistor level-shift sink cuts M3 off at ss.
     - serious
     - MLS is a degenerated copy of a master fed from the reference, and MP3 carries M3's current plus
       two unit currents, so M3's current is a plain copy.
     - operating point printed by ``make review``
   * - R8
     - MP2 and MP3 shared an unbypassed vbp2, a positive loop from y through n2.
     - serious
     - Separate lines vbp1, vbp2 and vbp3, each bypassed in the core.
     - sparam and noise at every corner
   * - R9
     - The DC loop gain is 35 to 60 dB, not below 1.
     - minor
     - Statement corrected; the loop's settling is seen in the wake and upset benches.
     - upset bench (own row upset_gain)
   * - R10
     - Constant gm tracks only between like devices, and MP1's gm does not track 1/RB.
     - minor
     - Every gain NMOS is a unit of the reference NMOS; MP1 is budgeted in the spread.
     - spread goal s21_spread_db
   * - R11
     - The worst-corner S21 line did not add up.
     - minor
     - Budgets recomputed.
     - none needed
   * - Q1
     - With one vret for both R1 and R2, a step at the input that lifts in to about 0.8 V leaves M1
       pulling vret down through R1, so n2 stays too low for M3 and the core holds in and y high
       with no gain.
     - serious
     - R2 returns to its own replica vret2. A first-cut run with one vret, started from in at 1.35 V,
       stayed latched; with two replicas it returned to its operating point.
     - upset bench, a 0.6 V step at the source (own row upset_gain)
   * - Q2
     - A pre pulse made as en and not delayed en is lost after a short sleep, and wake then
       exceeds 250 ns.
     - serious
     - The timer capacitor is emptied by a strong NMOS as soon as en falls, so every rise gets a
       whole pulse.
     - rewake bench, 90 ns of sleep (own row rewake)
   * - Q3
     - A signed model error passes the agreement row however low the model reads.
     - minor
     - s21_error_db is the magnitude of the difference, tested with the model above and below the
       transistors.
     - row model_agree at every corner; tests/test_characterise.py
   * - D1
     - K fell to 0.05 between 2.3 and 5.5 GHz, where S11 came close to 0 dB.
     - serious
     - Series 100 ohm with the input capacitor.
     - rows stab_k, stab_delta
   * - D2
     - NMOS flicker noise of the kit's model is still about equal to the thermal noise at 500 MHz
       for L = 0.15 um, so M1 alone took a noise factor near 1 at 200 MHz.
     - serious
     - Stage 1 raised to 78 units (5.1 mA) with MP1 as a second transconductor, stage 1 gain near 7,
       MLS degenerated by a whole unit.
     - noise bench (row nf_band)
   * - D3
     - At -30 dBm the output tone needs nearly 3.6 mA of follower swing into 50 ohm, so the buffer
       compresses and the wake settling follows the slow DC of the 1 nF.
     - serious
     - Follower and sink widened from 30 to 40 fingers. Wake at ss stays open at 270 ns; see
       the pending list and the wake attempts record.
     - wake bench (rows wake, tone_gain)
   * - S1
     - The amplifier compressed at the wake bench's own -30 dBm tone, with an input P1dB near -39 dBm at tt, because S21 was 26 dB and the buffer's sink could not carry the peak load current.
     - serious
     - Loop gain cut to about 12 with RF of 500 ohm (S21 at 500 MHz 16.5 to 16.9 dB), buffer sink driven in antiphase from n2, stage 2 push-pull, M3 sized for the source current. Input P1dB -21.8 dBm at tt and -24.4 dBm at ss.
     - compression bench at every corner (own row p1db); doc/attempts/p1db.md
   * - S2
     - Wake missed 250 ns at ss, because the pre timer was a long PMOS and the tone only appeared once pre ended.
     - serious
     - Timer fed by 0.16 to 0.18 of a unit current from the master of vbp2, y held at a replica level during pre, vbp3's filter shorted and vbp1, vbp2 and the returns boosted during pre with their switches at the rails. Wake is 133, 217 and 70 ns at tt, ss and ff.
     - wake and rewake at every corner, with pre_ns printed; doc/attempts/wake.md
   * - S3
     - The kit's short NMOS has drain noise of 2 to 3.6 times 4kT*gm, and M1 carried most of F - 1.
     - serious
     - MP1 has 16 um fingers at M1's current and M1 stays a unit device; MP2 is a second transconductor; M3 is an L = 0.5 um device; vbp3 is filtered; the input damping resistor is gone.
     - noise bench at every corner (row nf_band, 4.56 dB worst at ff); 5.13 dB at the ff, 1.62 V, 85 C crossing is listed
   * - S4
     - The reference current had a 14.5 % sigma under mismatch with a one-unit reference pair.
     - serious
     - Reference pair of four unit fingers, RB of 1.25 units; long fingers in the mirrors from iref. iref sigma over mean 3.8 %, S21 sigma 0.23 dB under 16 seeds at tt.
     - own rows iref_spread and s21_mid_sigma
   * - S5
     - The two-tone frequencies were not the specification's 500 and 510 MHz.
     - moderate
     - The two tones are 500 and 510 MHz, as the specification sets, in the model and in the two-tone bench.
     - model bench (stretch row iip3); make twotone
   * - S6
     - About 90 pF of MIM took far more area than the core.
     - moderate
     - Return replicas and gate-line bypass are MOS capacitors (NMOS on the returns, 52.7 and 53.8 pF at their bias at tt, and PMOS on each line, 3.9 pF on vbp1 and 5.6 pF on vbp2 and vbp3); the MIM left is cc1, cc2, the feedback capacitor, the timer and two 2 pF bypasses.
     - area printed by signoff/lna_core.toml (21820 um2 for the core)
   * - S7
     - ibawave.worst had no caller in the product.
     - minor
     - ibawave.results picks the worst corner of each row for the README table.
     - tests/test_results.py
   * - S8
     - signoff sim fails in a fresh clone until the virtual environment exists.
     - minor
     - The README gives make venv first.
     - none needed
   * - T1
     - y could not swing for the P1dB row, and the stack at ss did not close.
     - serious
     - M3 at 0.95 mA carries the source current at -25 dBm; a loop gain near 12 keeps y's swing near 0.2 V there; the buffer's sink is driven in antiphase.
     - compression bench at every corner (row p1db)
   * - T2
     - The supply line did not add up and left out the reference fix, M3 and the low range.
     - serious
     - Current measured awake in both ranges after the masters and replicas were halved: 11.1 mA in the high range and 8.3 mA in the low range at tt.
     - supply bench (rows idd_active and idd_low)
   * - T3
     - The y node's noise refers through A(A + 1)/(A + 2) times (1/RF + 1/Ry), so its share grows at the lower loop gain.
     - serious
     - Noise of the y node cut as in S3. The 4 dB stretch is missed (4.19 dB at tt).
     - noise bench (row nf_band, stretch nf_typ)
   * - T4
     - With y held at vss during pre, in starts short of its level and a level-detected pre never ends.
     - serious
     - y held at vyp, a replica of in's level plus the level shift, during pre; high range forced during pre; the timer bounds pre.
     - wake, rewake and upset at every corner
   * - T5
     - Cutting RF and A together leaves the low range mismatched, and n1 swings too far.
     - serious
     - Switched shunts from in, n1 and n2 to their return replicas, RF unchanged. At ss the mid-rail transmission gates did not conduct; the low range was rebuilt with its switches at the rails (U1).
     - range and compression benches (own rows); doc/attempts/range.md
   * - L1
     - The first drawing, with the schematic's 0.13 pF feedback capacitor, gave S11 of -8.75 dB at
       900 MHz at tt, over its -9 dB limit: the extracted wiring on n1, n2 and y slowed the loop.
     - serious
     - L2 and L3 in the layout, then the feedback capacitor raised to 0.29 pF in the circuit. S11 at
       ss is -10.2 dB and S21 from 100 to 900 MHz at least 14.5 dB.
     - sparam at every corner on the extracted core (rows s11_band, s21_band)
   * - L2
     - MP1's drains and sources ran side by side in metal 1 along its 16 um fingers. An extraction of
       MP1 alone gave 240 fF from its drain to vdd, and n1 carried 320 fF of wiring in all.
     - serious
     - Drains, and the sources of switches, reach their met2 straps in li outside the strap's band,
       and the straps sit at the ends of the fingers. n1 now carries 120 fF to vdd.
     - wiring table in doc/lna_core.md
   * - L3
     - The channel lines ran the whole width of the core side by side, so n1 coupled 22 fF to n2 and
       in 15 fF to n2.
     - minor
     - Each signal line runs between quiet lines at a 1 um pitch and only as far as its landings.
       S11 at ss went from -8.8 to -9.5 dB at 900 MHz before the capacitor change of L1.
     - wiring table in doc/lna_core.md
   * - L4
     - LVS: a full-width met2 stub from each bypass capacitor's strap crossed the gate landing of the
       capacitor below it, so vbp1 and vbp2 were shorted to vdd.
     - serious
     - Each capacitor's strap lands on the n tap strip just below it.
     - lvs of signoff/lna_core.toml
   * - L5
     - LVS: the n tap strips between the bypass capacitors reached vdd only through the well.
     - serious
     - A met2 bar joins them to the vdd rail.
     - lvs of signoff/lna_core.toml
   * - L6
     - DRC: the 20 um fingers of the upper bypass capacitors left p diffusion more than 15 um from a
       well tap (Magic's LU.3).
     - minor
     - An n tap strip above each bypass capacitor.
     - drc of signoff/lna_core.toml
   * - L7
     - DRC: risers came within 1.2 um of a MIM bottom plate of another net (capm.2b, and Magic's
       capm.11 at 1.34 um from the capacitor itself), and the feedback capacitor's widened plate
       reached the next one.
     - minor
     - The riser search keeps 1.2 um from other nets' plates, and the feedback capacitor's plate has
       its usual 0.3 um skirt.
     - drc of signoff/lna_core.toml
   * - L8
     - DRC: drawing slips in the script. Cuts of the tap rings overlapped at the corners, risers of one
       net overlapped into longer via2 cuts, an unrounded riser position gave off-grid vertices, and
       a met4 jog was drawn the wrong way and missed its via3.
     - minor
     - Ring sides stop at the strips they join, riser positions are on a 10 nm grid and keep their
       spacing from risers of their own net, and jogs are drawn from the lesser coordinate.
     - drc of signoff/lna_core.toml
   * - U1
     - The low range's transmission gates sat at mid-rail, and their conduction was set by supply and temperature: 2.2 kohm at ss, 1.62 V, -40 C against shunts of 42 to 84 ohm, so the low range did not switch in at ss.
     - serious
     - Shunts and returns removed. 65 of stage 1's 74 unit pairs switch off at their sources through switches at vss and vdd, and an active termination at in, switched at the rails, restores the match. Met at every corner and over 1.62 to 1.98 V and -40 to 85 C.
     - range and compression benches (rows range_*, range_*_supply, p1db_low, p1db_low_supply); doc/attempts/range.md, attempts 8 to 11
   * - U2
     - The old low range's step held only near 500 MHz (5.7 dB at 100 MHz at tt) and its S21 tilted by 8.4 dB across the band.
     - serious
     - The steered units take their share of stage 1's gain at every frequency, and no return is left in the range. The step is flat to within 0.7 dB at each corner.
     - range bench, step at 100, 500 and 900 MHz (rows range_step_min, range_step_max and their _supply rows)
   * - U3
     - The stage currents move some 20 % across the supply range, because the PMOS sources see a drain-source voltage that follows vdd.
     - serious
     - No master is a diode. An error amplifier holds each master's drain at its slaves' level, on vbp1, vbp2 and vbp3m (Z1), and the stage currents now move by at most 4.6 % between 1.62 and 1.98 V at tt, ss and ff (the level-shift sink at ff; stage 1 2.3 to 3.0 %, stage 2 0.8 to 1.2 %, M3 2.3 to 3.0 %), from benches/review/stages.sp on the schematic.
     - review bench stages; own rows s21_band_supply, s11_band_supply, nf_band_supply, stab_k_supply and stab_delta_supply
   * - U4
     - The sparam, upset and compression benches reached their operating point only through ngspice's transient fallback, and after the low range was rebuilt the range and compression_low benches still did at -40 C.
     - moderate
     - The awake nodeset holds the wake logic at its awake levels, the reference's PMOS gate lines one VSG below vdd, and the range's logic and the sources that its switches leave open at the levels of the range asked for, through a parameter low of each bench. An open source is held only by leakage, which at -40 C is too weak for gmin stepping to find it. The range bench, the loop bench and the model's chain change range with alterparam and reset, so that each range's operating point starts from its own nodeset. Four earlier scratch changes (pulls on the open sources, the nodeset left out or a 1 Tohm shunt on every node, a Newton limit of 1000 steps, the KLU solver) each removed the fallback at some crossings and brought it at others. The supply bench takes the nodeset too, since it fell back at ss, 1.62 V and -40 C with low passives, and the core bench of the core's own configuration takes it whole, with its blocks wired and named as in ibawave, since it fell back at ss. With the nodeset no run fell back: the range and compression_low benches at tt, ss and ff with the supply and temperature points and the compression, upset and rewake benches at tt, ss and ff on the schematic, the sparam and noise benches at tt, ss and ff on the extracted core, and every bench of make crossings at the four crossings on the extracted core. The range and compression_low figures moved by less than 0.1 dB where they had fallen back.
     - run logs of the sign-off run and of make crossings
   * - U5
     - Wake at ss was 223 ns: the tone overshot by 1.6 dB when pre ended and decayed near 100 ns.
     - moderate
     - The slow node was g1 (X1). With the lines settled by their amplifiers before pre ends, wake follows pre's end within a few nanoseconds at every corner.
     - wake and rewake at every corner in both ranges (rows wake, rewake, wake_low, rewake_low); doc/attempts/wake.md, attempts 17 to 22
   * - U6
     - Capacitor values in the comments were not the values at the devices' bias.
     - moderate
     - Comments of the core, the termination and the bias block give each capacitor at its bias, measured by benches/review/caps.sp at tt, ss and ff. vyp's capacitor is read at y's level, where it works during pre.
     - benches/review/caps.sp; block notes
   * - U7
     - The high range peaks near 35 to 50 MHz, out of band.
     - moderate
     - Not done in this revision.
     - none yet
   * - U8
     - The start-up row times the kick at the end of pre, not the reference's own start.
     - minor
     - The bench prints ref_settle_ns, the reference's own settling before the kick, beside ref_start_ns.
     - startup bench; tests/test_startup.py
   * - U9
     - The low range's P1dB missed -15 dBm at ss, 1.98 V, -40 C.
     - minor
     - The stage-3 extension carries the larger source current. P1dB in the low range is -13.1 dBm at worst over the supply and temperature range on the schematic.
     - compression bench with at (row p1db_low_supply)
   * - V1
     - Steering three quarters of stage 1 off gave a step of only 8 to 9 dB, because the steered devices' output conductance leaves with them.
     - serious
     - The kept part was solved by simulation: 12 pairs gave 9.7 to 10.6 dB, 9 pairs 11.9 to 12.7 dB at the three corners.
     - range bench (rows range_step, range_step_min, range_step_max); doc/attempts/range.md
   * - V2
     - The low range's P1dB would come to about -18 dBm at ss.
     - serious
     - Stage-3 extension of 7 M3 fingers and 7 MP3 units switched in at the rails.
     - compression bench (rows p1db_low, p1db_low_supply)
   * - V3
     - A master's drain cannot be held at its slaves' level by a cascode or follower.
     - moderate
     - Not done in this revision; the termination's PMOS is of MP1's shape on vbp1, so its supply error is MP1's.
     - none yet
   * - V4
     - The source switches and their drivers load lg and lgb with picofarads, and no bench ran a wake with low_gain high.
     - moderate
     - Tapered driver chains for lg and lgb; the wake and rewake benches run in both ranges.
     - rows wake_low and rewake_low; range_switch
   * - W1
     - With 9 kept pairs the low range's operating point at ff, 1.98 V, -40 C fell back to the transient solution, which took low_gain's first value and solved the high range: the range bench saw no step.
     - serious
     - The range bench selects its range with a DC source of its own, and the termination's open sources are pulled to the far rail.
     - range bench with at (row range_step_supply)
   * - W2
     - Halving MP1's source switch to 1200 um cost 0.2 dB of S21 and 3 % of stage 1's current in the high range.
     - minor
     - Kept at 2400 um.
     - doc/attempts/range.md, attempt 11
   * - W3
     - The core drawn again loses 0.65 dB of in-to-y gain at ff against its schematic, and core_gain is 17.7 dB there against 18 dB. The schematic's own margin at ff is 0.3 dB, and the split stage 1 and its switches add device capacitance at n1. Most of the loss at ff is the resistor corner: on the schematic core_gain at ff is 18.3 dB with low resistors and 19.8 dB with nominal ones, since a unit device's gm at the unit current density does not follow 1/RB.
     - serious
     - R2 cut from ten units to nine (111 ohm), which raises stage 2's gain. core_gain on the drawn core is 19.6 dB at tt, 19.9 dB at ss and 18.5 dB at ff. On the schematic at ss the change costs 0.2 dB of P1dB (-24.15 dBm) and S11 moves from -15.0 to -13.3 dB; an R1 of eleven units instead gave 18.8 dB at ff and was not kept.
     - signoff/lna_core.toml (row core_gain); doc/attempts/p1db.md, attempt 11
   * - W4
     - The layout's 7-finger extension devices ended on a dummy tied to y, and Magic gave all of y's diffusion to the dummy.
     - minor
     - The diffusion stops at the last drain and the end dummy sits off it.
     - lvs of signoff/lna_core.toml
   * - W5
     - Power-down current was 45.5 uA at ff and 85 C against 5 uA. In sleep the termination's 1 mm PMOS switch is off with its drain pulled to vss, and the last PMOS of the lg driver is off across the supply. At L = 0.15 um an off PMOS leaks some 40 nA per um at ff and 85 C, and these gave 40.4 and 3.5 uA.
     - serious
     - The PMOS switch and the drivers' PMOS are 0.18 um long, where the leakage is some 0.15 nA per um. Power-down current is 1.06 uA at ff on the schematic and 1.07 uA in the sign-off run named in the README.
     - supply bench (row idd_off)
   * - W6
     - make crossings on the core with R2 of ten units gave a largest low-range step of 14.05 dB at ss, 1.62 V, -40 C with low passives, and 15.41 dB with the same process and passives at 85 C, against 14 dB. With nine units the run gives 13.80 and 15.04 dB and a smallest step of 10.12 dB, and the low range's S21 at 500 MHz runs from -0.1 to 6.7 dB over the crossings.
     - moderate
     - Not mended in this revision. The low range's loop gain is small, so its S21 follows the stage currents, which follow the supply (U3). On the schematic R2 of nine units (attempt 12) left the span as it was, and four changes to the kept part and the extension on top of it narrowed the span by at most 0.5 dB, none holding both ends in the window. Attempt 12 was kept. At the sign-off corners and over their supply and temperature points the step is met.
     - doc/crossings.md; doc/attempts/range.md, attempts 12 to 16; pending
   * - X1
     - Wake at ss was 217 ns on the extracted core, set by a tail near 150 ns after pre: in stepped by some 30 mV when pre ended, cc1 carried the step onto g1, and g1 returned through rg1 with cc1 multiplied by the loop.
     - moderate
     - in stepped because the diode boosts held vbp1 at a diode's level through pre, not at the awake level, so MP1 and M1's diode carried another current than awake. The boosts now end at a first threshold of the timer, and the error amplifiers bring the lines to their awake levels before pre ends (Y1). rg1 is unchanged, at no cost in noise or in the band's low edge. A scratch run of the wake bench at ss on the extracted core gave 136 ns, 2 ns after pre, against 217 ns. In benches/review/wake_levels.sp on the schematic, in stands 5.4, 0.6 and 20.3 mV from its awake level at pre's end at tt, ss and ff, and g1 3.1, 0.1 and 10.7 mV; 50 ns later in is within 11 mV and g1 within 8.5 mV, and the tone is within 0.5 dB.
     - wake and rewake rows in both ranges; benches/review/wake_levels.sp; doc/attempts/wake.md, attempt 21
   * - X2
     - The band is not flat, and the gain peaks below it.
     - moderate
     - Not done in this revision. The returns' capacitors were doubled for S11 at 100 MHz (Z3); the flatness is not yet printed.
     - none yet
   * - X3
     - The fresh-clone CI takes about an hour.
     - moderate
     - The new rows are AC runs at the supply and temperature points and one short transient (bench loops). The fresh-clone CI of this revision took 78 minutes, over its 70 minutes, of which the rows took 67; the low range's compression at its twelve supply and temperature points took about 12 minutes a point. Why the run grew from 59 minutes was not looked into. Not mended in this revision; listed in signoff/pending.
     - fresh-clone .ci/run time in the README
   * - X4
     - The active supply current was given at tt alone.
     - minor
     - The datasheet prints its range over the sign-off corners and over the crossings beside the row.
     - datasheet; make crossings
   * - Y1
     - An amplifier on vbp1 cannot pull the line off a diode boost that holds it some 25 mV from the awake level, so g1 would still carry a step into the loop after pre.
     - serious
     - boost falls at a skewed inverter on the timer, at about a third of the supply, 16 to 22 ns before pre ends. vbp1 is within 3 mV of its awake level at pre's end at tt and ss and 11 mV at ff, and within 1 mV 50 ns later (benches/review/wake_levels.sp on the schematic). Each amplifier's loop is an own row at every corner in both ranges: the overshoot of its line after a 1 uA step into its master's drain, at most 20 %. On the extracted core vbp1 and vbp2 overshoot by under 0.3 % and vbp3m by 8.8 to 11.3 % (signoff sim of the bench loops at tt, ss and ff). vbp3m's slow tail, vbp3 filling through the filter, rises behind its fast peak, so against the line's level 40 ns after the step the fast loop overshoots 11.9 to 14.5 %. A scratch AC run that took each loop's gain from its closed-loop response to the injected current gave crossings of 31 to 35 MHz at 78 to 88 degrees of phase margin for vbp1, 9 to 11 MHz at about 94 degrees for vbp2 and 33 to 48 MHz at 54 to 56 degrees for vbp3m.
     - benches/review/wake_levels.sp; bench loops (rows loop*_overshoot)
   * - Y2
     - The time budget for every block extracted is not credible as written.
     - serious
     - Not done in this revision.
     - none yet
   * - Y3
     - The 200 ns wake aim cannot hold in the low range, where the range settles after pre.
     - moderate
     - The low range keeps its 250 ns row. The scratch run of X1 gave wake_low of 164 ns at ss on the extracted core.
     - rows wake_low and rewake_low
   * - Y4
     - The blocks' wire estimates sit in their own files, and the routes' estimates in cir/ibawave.spice would be stripped by the macro's LVS.
     - moderate
     - Not done in this revision.
     - none yet
   * - Y5
     - The core's row core_gain has little room at ff.
     - moderate
     - With the stage currents held, the core's gain spreads wider over the corners, since the diode masters had starved the currents at ss and 1.62 V and raised them at ff and 1.98 V. The sinks were sized with core_gain at ff as one of three limits (Z3).
     - core_gain in the core's configuration
   * - Z1
     - A long MP3 (L = 0.5 um in units of 16 um) on a diode master left MP3 and the level-shift sink moving 9 to 10 % between 1.62 and 1.98 V at tt, ss and ff on the schematic, because the master's own NMOS sink sees vdd less the master's VSG.
     - serious
     - vbp3m gets an amplifier of its own, at an eighth of a unit current, and MP3 stays at L = 0.18 um, so the drawn core is unchanged. MP3 moves 2.5 to 3.4 %. The line has no bypass ahead of the filter, so a PMOS capacitor of 2.8 pF at tt on vbp3m is the loop's dominant pole, and four diode units boost it during the first part of pre.
     - review bench stages; bench loops (rows loop3_overshoot, loop3_low_overshoot)
   * - Z2
     - With vret1 and vret2 as the targets, fed from vbp2 and tied to n1 and n2 through R1 and R2, the operating point found second states: at 1.62 V vbp2 at vdd and n2 at vss at tt, ss and ff, and, with bleeds of under 1 uA from each line, at ff and 1.62 V a state with n1 at 1.35 V and M1 at 24 mA.
     - serious
     - No target is fed from its own line or through the core's stages: vbnb for vbp1, vret2 fed from vbp3m for vbp2, and iref for vbp3m. No bleed is left. Every bench of the run converges to its operating point.
     - run logs of the sign-off run
   * - Z3
     - With the stage currents held, S11 reached -8.88 dB at ss, -40 C and 1.98 V and K 1.72, while the noise figure at ff, 85 C and 1.62 V was 4.90 dB and the core's gain 17.8 dB at ff with stage 2 trimmed to meet S11. The loop gain falls with temperature at a fixed current, mostly through the PMOS sources' output conductance against R1, and the diode masters had hidden it.
     - serious
     - Each return's capacitor doubled to 106 pF, which halves the returns' impedance at 100 MHz, where S11 is worst, and leaves 500 MHz alone; stage 1 at 1.03 and stage 2 at 0.97 of the unit. Scratch runs on the extracted core give S11 of -9.89 dB at ss, -40 C and 1.98 V, a noise figure of 4.92 dB at ff, 85 C and 1.62 V, core_gain of 18.2 dB at ff and 11.7 mA at tt. The plan's budgets of -10 dB and 4.6 dB are not both reached. The capacitors add some 14,000 um2 of NMOS gate to lna_bias.
     - own rows s11_band_supply and nf_band_supply; core_gain; doc/crossings.md
   * - Z4
     - The second amplifier's output device had 0.08 to 0.12 V across it at ss and 1.62 V, where vbp2 sits at 0.37 V and its target at 0.99 V.
     - minor
     - Each pair is sized for its target's level (vbp2's at 1 um by 1 um, vbp1's at 4 um, vbp3m's at 16 um), so every pair and tail device keeps at least 0.16 V at ss and 1.62 V.
     - operating point, scratch run
   * - Z5
     - At ss with low passives, 1.62 V and 85 C, MP2 and MP3 left saturation, and S21 at 500 MHz spread 3.57 dB.
     - moderate
     - Wider MP2 and MP3 units, an eight-finger vbp3m capacitor and 1 pF of buffer coupling; 2.60 dB.
     - goal s21_spread_crossings_db
