.subckt lna_core vdd vss in n1 n2 y vbp1 vbp2 vbp3 vbnl vret1 vret2 vyp pd pre preb lg lgb

* gain devices
* an nmos unit is one 2 um finger at l 0.15 um carrying one unit current, the reference's own device,
* so its gm tracks 1/rb. a pmos unit carries one unit current in the finger shape of its line's master.
* a master unit carries iref, 76 uA at tt. the core's units carry 68 to 80 uA, because the masters of
* vbp1 and vbp2 run at 1.03 and 0.97 of a unit and stage 1's steered units lose some vsg across their
* source switch.

* stage 1
* 74 unit pairs, 5.5 mA at tt, set by the noise figure. mp1's units are 16 um: at m1's current they
* give more gm than m1 at about a third of its drain noise. the low range keeps 9 pairs and switches
* the other 65 off at their sources, so no dc level moves and no switch channel sits at mid-rail.
* the high range's 6 mV across xsw1p holds a steered unit at 73 uA against a kept unit's 80 uA.
xm1k n1 in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=18 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
xmp1k n1 g1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=144 nf=9 ad=23.2 as=23.2 pd=162.9 ps=162.9
xm1s n1 in s1n vss sky130_fd_pr__nfet_01v8 l=0.15 w=130 nf=65 ad=19.14 as=19.14 pd=151.14 ps=151.14
xmp1s n1 g1 s1p vdd sky130_fd_pr__pfet_01v8 l=0.18 w=1040 nf=65 ad=153.12 as=153.12 pd=1075.14 ps=1075.14
xsw1n s1n lgb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=80 ad=58.0 as=59.45 pd=423.2 ps=433.78 $ on in the high range
xsw1p s1p lg vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2400 nf=240 ad=348.0 as=350.9 pd=2469.6 ps=2490.18 $ on in the high range
xcc1a in g1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 4.0 pF at tt and 4.5 pF at ss in two halves, against 1.4 pF of mp1 gate
xcc1b in g1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xrg1 g1 vbp1 vss sky130_fd_pr__res_high_po w=0.35 l=10.5 $ 11.4 kohm at tt, a corner near 2.6 MHz with cc1 and mp1's gate
xr1a n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ r1, twelve load units in parallel, 84 ohm: a stage gain near 5 keeps n1 within the overdrive of stage 2 at -25 dBm
xr1b n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr1c n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr1d n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr1e n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr1f n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr1g n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr1h n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr1i n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr1j n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr1k n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr1l n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15

* stage 2
xm2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8 $ 18 units, 1.35 mA at tt
xmp2 n2 g2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=108 nf=18 ad=15.66 as=17.4 pd=113.22 ps=125.8 $ 18 units of 6 um, ac-coupled to n1 like mp1, so stage 2 is push-pull: it doubles the gm for the current and halves each device's share of the swing. 6 um and not 4 um, so that it keeps 70 mV over saturation at 1.62 V and 85 C with low passives, where the unit current is twice that of ss
xcc2 n1 g2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1.0 pF at tt and 1.1 pF at ss, against 0.13 pF of mp2 gate
xrg2 g2 vbp2 vss sky130_fd_pr__res_high_po w=0.35 l=10.5 $ 11.4 kohm at tt, a corner near 12 MHz with cc2 and mp2's gate
xr2a n2 vret2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ r2, nine units in parallel, 111 ohm, returned to its own replica so that a pull on vret1 can never hold m3 off. nine and not ten, for 0.85 db more gain from in to y at ff
xr2b n2 vret2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr2c n2 vret2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr2d n2 vret2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr2e n2 vret2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr2f n2 vret2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr2g n2 vret2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr2h n2 vret2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr2i n2 vret2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15

* stage 3
xm3 y n2 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=28 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ fourteen 2 um fingers at l 0.5 um: the low gm per current lowers the noise at y, and 1.0 mA at tt carries the source current at -25 dBm
xmp3 y vbp3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 $ 20 units of two 4 um fingers, fourteen for m3 and six for the level shift. two fingers a unit keep it 70 mV over saturation at 1.62 V and 85 C with low passives

* stage 3 extension
* the low range adds half as many again of m3's fingers and of mp3's units for m3, 1.3 mA at tt with
* m3, since its loop is weaker and y carries more of the source current
xm3x y n2 s3n vss sky130_fd_pr__nfet_01v8 l=0.5 w=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
xmp3x y vbp3 s3p vdd sky130_fd_pr__pfet_01v8 l=0.18 w=56 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
xsw3n s3n lg vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ on in the low range
xsw3p s3p lgb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ on in the low range

* feedback and level shift
xrfa y in vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ rf, two load units in parallel, 500 ohm, with a loop gain near 12 sets the input match
xrfb y in vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xcf y in sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.30 pF at tt and 0.33 pF at ss across rf gives the loop its phase lead above the band; the drawn core's wiring on n1, n2 and y needs more than the 0.13 pF that the schematic alone did
xmls in vbnl sls vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ six units over two thirds of a load unit copy the master's one unit over four, so y sits about 0.18 V above in
xrlsa1 sls rlsa vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ three pairs of units in parallel; the degeneration keeps the sink's noise at the input small
xrlsa2 rlsa vss vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrlsb1 sls rlsb vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrlsb2 rlsb vss vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrlsc1 sls rlsc vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrlsc2 rlsc vss vss sky130_fd_pr__res_high_po w=1.41 l=3.15

* gate line bypass
* every pmos line has a pmos capacitor of twelve 20 um by 4 um fingers to vdd. at its line's vsg it
* gives 4.0 pF on vbp1 and 5.2 and 4.6 pF on vbp2 and vbp3 at tt, 4.5, 5.6 and 5.1 pF at ss, in a third to a half
* of the area that mim would take
xcbp1 vdd vbp1 vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=240 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06
xcbp2 vdd vbp2 vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=240 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06
xcbp3 vdd vbp3 vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=240 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06
xcbnl vbnl vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2.0 pF at tt and 2.3 pF at ss

* sleep and wake switches
xmpd y pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ holds y at vss while asleep, so in follows it and the follower is off
xmhold y pre vyp vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ holds y at the replica level during pre, so rf carries only the level-shift current
xmholdp y preb vyp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmpre1 in pre n1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=12 ad=3.48 as=4.06 pd=27.5 ps=32.1 $ diode-connects m1 during pre, so mp1 charges the input capacitor; wide, since it passes all of mp1's current while in is low
xmpre1p in preb n1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.3 ps=77.9 $ carries the charge at ss, where in and n1 sit too high for the nmos alone
xmpre2 g1 pre vbp1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ shorts rg1 during pre; wide, since mp1 stays weak until g1 reaches vbp1
xmpre3 g1 preb vbp1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ g1 starts at vdd, where the nmos alone is off
xmpre4 g2 pre vbp2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ shorts rg2 during pre, so g2 follows vbp2 while n1 moves
xmpre5 g2 preb vbp2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9
.ends lna_core
