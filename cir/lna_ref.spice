.subckt lna_ref vdd vss pd iref

* nmos pair, built from the unit finger of the gain stages (nfet_01v8, l=0.15, 2 um a finger). xm1 (xm1a to xm1d)
* runs at one unit current a finger, the unit density, so its gm, like that of every unit finger at i_u, is set by
* rb alone. the xm1 branch carries four unit currents, the xm2 branch two, the output one.
* xm1 is four separate unit instances, each with its own mismatch draw and modelled exactly as the unit diode of
* lna_bias: the kit's model scales the corner and mismatch shifts of vth with an instance's total width, so one
* w=8 nf=4 instance is not four unit fingers there (iref 55.3 rather than 57.4 ua at ss).
xm1a n1 ng vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four unit fingers in all: about 5.6 mv of gate-voltage sigma against 11 mv for one, for three more unit currents
xm1b n1 ng vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit finger
xm1c n1 ng vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit finger
xm1d n1 ng vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit finger
xm2 nm ng ns vss sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=36 ad=10.44 as=11.02 pd=82.44 ps=87.02 $ 36 unit fingers at two unit currents, one eighteenth of the unit density: about 0.19 v across rb (0.15 v at k of 8) and a sigma of its own near 1.4 mv
xmc1 ng nc n1 vss sky130_fd_pr__nfet_01v8 l=0.5 w=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ four fingers of 2/0.5 a unit current, as before: long for a low vgs, which leaves headroom at ff and 1.62 v
xmc2 pg nc nm vss sky130_fd_pr__nfet_01v8 l=0.5 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86 $ sixteen fingers a unit current, as before: a low vgs, so xm2 keeps its vds on top of the drop across rb

* rb, two load units in parallel, again two in parallel, then four in parallel, all in series: 1.25 units.
* eight units rather than five halve the resistors' own mismatch share of iref (1.7 to 0.9 %)
xrb1 ns rb1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ with the xm2 branch at two unit currents, 1.25 units set about 76 ua at tt
xrb2 ns rb1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ load unit
xrb3 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ load unit
xrb4 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ load unit
xrb5 rb2 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ load unit
xrb6 rb2 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ load unit
xrb7 rb2 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ load unit
xrb8 rb2 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ load unit

* nmos cascode bias, two load units in parallel
xrx1 nc ng vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ 0.5 units at four unit currents, the drop of two units at one: it tracks the overdrive and keeps xm1 and xm2 45 mv, xmc2 30 mv over vdsat at every corner and crossing
xrx2 nc ng vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ load unit

* pmos mirror and cascodes: 16 fingers of 4 um a unit current, so every device of a row runs at one density
* and xmpx stays a replica of xmpb; mirror at l=0.35, cascodes at l=0.25 with their bodies at their sources
xmpb pb pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=128 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 $ two unit currents; l of 0.35 for output resistance, wide for a low vsg at ss, -40 c
xmpcb pg pc pb pb sky130_fd_pr__pfet_01v8 l=0.25 w=128 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 $ shorter than the mirror for a lower vth, which gives the mirror its vds
xmpa pa pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=256 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14 $ four unit currents into the xm1 branch, twice xmpb
xmpca nc pc pa pa sky130_fd_pr__pfet_01v8 l=0.25 w=256 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14 $ cascode of xmpa, four unit currents
xmpo po pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ output, one unit current, half of xmpb
xmpco iref pc po po sky130_fd_pr__pfet_01v8 l=0.25 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ keeps iref flat against vdd

* pmos cascode bias
xmpx px px vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ replica of xmpb at one unit current, so pc sits one rz drop below pg
xrz1 px rz1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ 1.5 units leave the mirror about 60 mv over vdsat at ss
xrz2 rz1 pc vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ load unit
xrz3 rz1 pc vss sky130_fd_pr__res_high_po w=1.41 l=3.15 $ load unit
xmsx pc ng vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit finger: about 1.25 unit currents, at a higher vds than xm1

* power-down
xminvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives two switch gates
xminvn pdb pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
xmoffn ng pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties ng and, through rx, nc
xmoffp pg pdb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror gates at vdd
xmoffc pc pdb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode gates and, through rz, px at vdd

* start-up
xmsu su pd vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 3 ua while awake
xmsd su ng vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ overpowers xmsu once ng is up, at ss too
xmsk su pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps the start-up off while asleep
xmsi pg su vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a kick, 1 um for the larger mirror gates, small to limit the overshoot
xmsj pc su vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmsi; the cascodes must open with the mirror

* wire estimates
cwn1 n1 vss 3f
cwng ng vss 20f
cwnm nm vss 10f
cwns ns vss 10f
cwnc nc vss 20f
cwpg pg vss 20f
cwpc pc vss 20f
cwpb pb vss 10f
cwpa pa vss 10f
cwpo po vss 5f
cwpx px vss 5f
cwrb1 rb1 vss 2f
cwrb2 rb2 vss 2f
cwrz1 rz1 vss 2f
cwpdb pdb vss 3f
cwsu su vss 3f

.ends lna_ref
