.subckt lna_ref vdd vss pd iref

* nmos pair
xm1 n1 ng vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, the density that the gain stages copy
xm2 nm ng ns vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ eight units, k of 8 for a smaller mismatch spread than k of 4
xmc1 ng nc n1 vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ long and wide for a low vgs, which leaves headroom at ff and 1.62 v
xmc2 pg nc nm vss sky130_fd_pr__nfet_01v8 l=0.5 w=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ four times xmc1, so xm2 runs at a vds close to that of xm1

* rb, two units in series
xrb1 ns rb1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ with k of 8, two units set about 77 ua at tt
xrb2 rb1 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ load unit

* nmos cascode bias, 2.5 units
xrx1 nc rx1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ the drop tracks the overdrive, so xm1 and xm2 keep 70 mv over vdsat at every corner
xrx2 rx1 rx2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ load unit
xrx3 rx2 ng vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ load unit
xrx4 rx2 ng vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ load unit

* pmos mirror
xmpb pb pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ l of 0.35 for output resistance, wide for a low vsg at ss, -40 c
xmpcb pg pc pb pb sky130_fd_pr__pfet_01v8 l=0.25 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ shorter than the mirror for a lower vth, body at source
xmpa pa pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ matches xmpb
xmpca nc pc pa pa sky130_fd_pr__pfet_01v8 l=0.25 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ matches xmpcb
xmpo po pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ output, one unit current
xmpco iref pc po po sky130_fd_pr__pfet_01v8 l=0.25 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ keeps iref flat against vdd

* pmos cascode bias
xmpx px px vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ replica of xmpb, so pc sits one rz drop below pg
xrz1 px rz1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ 1.5 units leave the mirror about 60 mv over vdsat at ss
xrz2 rz1 pc vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ load unit
xrz3 rz1 pc vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ load unit
xmsx pc ng vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, about one unit current

* power-down
xminvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives three switch gates
xminvn pdb pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
xmoffn ng pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties ng and, through rx, nc
xmoffp pg pdb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror gates at vdd
xmoffc pc pdb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode gates and, through rz, px at vdd

* start-up
xmsu su pd vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 3 ua while awake
xmsd su ng vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ overpowers xmsu once ng is up, at ss too
xmsk su pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps the start-up off while asleep
xmsi pg su vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a kick, small to limit the overshoot
xmsj pc su vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the cascodes must open with the mirror

* wire estimates
cwn1 n1 vss 3f
cwng ng vss 10f
cwnm nm vss 5f
cwns ns vss 5f
cwnc nc vss 10f
cwpg pg vss 10f
cwpc pc vss 10f
cwpb pb vss 5f
cwpa pa vss 5f
cwpo po vss 5f
cwpx px vss 5f
cwrb1 rb1 vss 2f
cwrx1 rx1 vss 2f
cwrx2 rx2 vss 2f
cwrz1 rz1 vss 2f
cwpdb pdb vss 3f
cwsu su vss 3f

.ends lna_ref
