.subckt lna_core vdd vss in n1 n2 y vbp1 vbp2 vbp3 vbnl vret1 vret2 pd pre preb

* stage 1
xm1 n1 in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=156 nf=78 ad=22.6 as=23.2 pd=179 ps=183
* 78 units at the reference density, 6 mA: the kit's flicker noise is still large at 200 MHz
xmp1 n1 g1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=312 nf=78 ad=45.2 as=46.4 pd=335 ps=343
* carries exactly m1's current and adds its own gm, with little flicker noise
xcc1 in g1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* 2 pF against about 0.3 pF of mp1 gate keeps 87 % of its gm
xrg1 g1 vbp1 vss sky130_fd_pr__res_high_po w=0.35 l=10.5
* about 10 kohm: a 7 MHz corner with cc1, and a 25 ns time constant so that g1 settles on wake
xr1a n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr1b n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr1c n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr1d n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr1e n1 vret1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
* five units in parallel, 200 ohm: stage gain near 7 with the n1 pole above 6 GHz

* stage 2
xm2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=28 nf=14 ad=4.06 as=4.64 pd=32.1 ps=36.6
* 14 units, 1.26 mA: its noise referred through stage 1 stays near a tenth of the source
xmp2 n2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=56 nf=14 ad=8.12 as=9.28 pd=60.1 ps=68.6
xr2a n2 vret2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr2b n2 vret2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr2c n2 vret2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr2d n2 vret2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr2e n2 vret2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
* returned to its own replica, so that a pull on vret1 by stage 1 can never hold m3 off

* stage 3
xm3 y n2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=8 ad=2.32 as=2.9 pd=18.3 ps=22.9
* 8 units: low y resistance keeps the y pole near 2 GHz at ss
xmp3 y vbp3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5
* 10 units: 8 for m3 and 2 for the level-shift current

* feedback and level shift
xrfa y rfm vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrfb rfm in vss sky130_fd_pr__res_high_po w=1.41 l=3.15
* two units in series, 2 kohm, sets the input match with a loop gain near 40
xmls in vbnl sls vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 2 units at the master's density give 180 uA, so y sits 0.36 V above in
xrls sls vss vss sky130_fd_pr__res_high_po w=1.41 l=3.15
* one unit: degeneration cuts the sink's noise and flicker at the input
xcin in ind sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* 1 pF: the feedback's inductive input admittance cancels it across the band
xrd ind vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5
* about 100 ohm: loads the input above 2 GHz, where the loop still has gain, so that k stays above 1

* gate line bypass
xcbp1a vbp1 vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcbp1b vbp1 vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcbp1c vbp1 vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcbp1d vbp1 vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* 8 pF, four times cc1, so that the input step on wake barely moves vbp1
xcbp2a vbp2 vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcbp2b vbp2 vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcbp2c vbp2 vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcbp2d vbp2 vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcbp3a vbp3 vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcbp3b vbp3 vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcbp3c vbp3 vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcbp3d vbp3 vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* 8 pF on every pmos line: with the master's 1/gm the corner is near 25 MHz
xcbnl vbnl vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* sleep and wake switches
xmpd y pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* holds y at vss while asleep, so in follows to vss and the follower is off
xmpd2 y pre vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* keeps y low through pre as well, so that out is only ever driven up by the follower
xmpre1 in pre n1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=12 ad=3.48 as=4.06 pd=27.5 ps=32.1
* diode-connects m1 during pre, so mp1 charges the input capacitor in about 20 ns;
* it passes all of mp1's current while in is still low, so it is made wide
xmpre1p in preb n1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.3 ps=77.9
* the pmos half carries the charge at ss, where in and n1 sit too high for the nmos alone
xmpre2 g1 pre vbp1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmpre3 g1 preb vbp1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* a transmission gate shorts rg1 during pre, because g1 starts at vdd where an nmos alone is off

* wire estimates
cwin in vss 10f
cwn1 n1 vss 8f
cwn2 n2 vss 5f
cwy y vss 8f
cwg1 g1 vss 3f
.ends lna_core
