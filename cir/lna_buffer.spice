.subckt lna_buffer vdd vss y out vbnb

* follower in its isolated p-well
xfollower vdd y out out sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=40 ad=11.6 as=12.2 pd=91.6 ps=96.2 $ 40 unit fingers: a -30 dBm tone at the output needs nearly 3 mA of swing, and y sees about 60 fF
xsink out vbnb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=40 ad=11.6 as=12.2 pd=91.6 ps=96.2 $ 40 copies of the unit nmos at vbnb, about 2.6 mA at out = 0.4 V

* well junctions
* ngspice divides the kit's diode rs by the area in square microns, so a true bottom area puts about
* 1e-11 ohm at out and the high-impedance sleep point solves wrongly. the p-well junction is given as
* sidewall only, its perimeter chosen to match the capacitance of a 10 um by 8 um well at 1.4 V.
xwell out vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=110 $ p-well to deep n-well, about 30 fF
xdeep vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=224 perim=60 $ deep n-well of 16 um by 14 um to substrate

* sleep divider
* every gate is at vdd, so the upper stack is one long diode from vdd and the lower stack a long
* triode resistor. out asleep then moves with the nmos threshold in the same sense as its working level.
xupper1 vdd vdd upper1 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 x 15 um over 4 x 15 um sets out asleep near 0.28 V at tt
xupper2 upper1 vdd upper2 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 $ upper stack
xupper3 upper2 vdd upper3 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 $ upper stack
xupper4 upper3 vdd upper4 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 $ upper stack
xupper5 upper4 vdd out vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 $ upper stack
xlower1 out vdd lower1 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 $ 60 um of total length keeps the divider under 1 uA at ff
xlower2 lower1 vdd lower2 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 $ lower stack
xlower3 lower2 vdd lower3 vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 $ lower stack
xlower4 lower3 vdd vss vss sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 $ lower stack

* wire estimates
cy y vss 5f
cout out vss 10f
cbias vbnb vss 5f
cupper1 upper1 vss 1f
cupper2 upper2 vss 1f
cupper3 upper3 vss 1f
cupper4 upper4 vss 1f
clower1 lower1 vss 1f
clower2 lower2 vss 1f
clower3 lower3 vss 1f
.ends
