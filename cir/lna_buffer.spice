.subckt lna_buffer vdd vss y n2 out vbnb

* follower in its isolated p-well
xfollower vdd y out out sky130_fd_pr__nfet_01v8 l=0.15 w=98 nf=14 ad=14.21 as=16.24 pd=102.06 ps=116.64 $ 14 fingers of 7 um, where the model's vgs stops falling with finger width; no wider, so that y is loaded no more than by the first circuit's follower

* antiphase sink
* the gate follows n2 above a corner near 24 mhz and sits at vbnb below it, so the sink pulls harder
* as out falls. the same rc filters the noise of vbnb out of the band.
xsink out gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ 40 fingers of the unit nmos at vbnb, about 2.1 ma at tt; more current raises the follower's vgs and costs swing
xcouple n2 gate sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf, about 7 times the load that the sink's gate puts on n2, so the sink takes some 0.88 of n2's swing; at 2 pf the fuller drive cost the model's iip3 2.3 db at tt. bottom plate on the gate, away from n2
xfeed vbnb gate vss sky130_fd_pr__res_high_po w=0.35 l=5 $ about 5.9 kohm at tt

* well junctions
* ngspice divides the kit's diode rs by the area in square microns, so a true bottom area puts about
* 1e-11 ohm at out and the high-impedance sleep point solves wrongly. the p-well junction is given as
* sidewall only, its perimeter chosen to match the capacitance of a 10 um by 9 um well at 1.5 V.
xwell out vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=120 $ p-well to deep n-well, about 33 fF
xdeep vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=182 perim=54 $ deep n-well of 14 um by 13 um to substrate

* sleep divider
* every device is 0.42 um by 15 um with its gate at vdd, so the upper stack is one long diode from vdd
* and the lower stack a long triode resistor. 11 over 3 keeps out asleep under its working level at
* ss with 1.98 V, where the sleep level is highest against it.
xupper1 vdd vdd upper1 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xupper2 upper1 vdd upper2 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xupper3 upper2 vdd upper3 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xupper4 upper3 vdd upper4 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xupper5 upper4 vdd upper5 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xupper6 upper5 vdd upper6 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xupper7 upper6 vdd upper7 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xupper8 upper7 vdd upper8 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xupper9 upper8 vdd upper9 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xupper10 upper9 vdd upper10 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xupper11 upper10 vdd out vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xlower1 out vdd lower1 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xlower2 lower1 vdd lower2 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xlower3 lower2 vdd vss vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42

* wire estimates
cy y vss 5f
cn2 n2 vss 5f
cgate gate vss 3f
cout out vss 10f
cbias vbnb vss 5f
cupper1 upper1 vss 1f
cupper2 upper2 vss 1f
cupper3 upper3 vss 1f
cupper4 upper4 vss 1f
cupper5 upper5 vss 1f
cupper6 upper6 vss 1f
cupper7 upper7 vss 1f
cupper8 upper8 vss 1f
cupper9 upper9 vss 1f
cupper10 upper10 vss 1f
clower1 lower1 vss 1f
clower2 lower2 vss 1f
.ends
