.subckt lna_range vdd vss in n1 n2 vret0 vret1 vret2 lg lgb

* shunts
* each shunt is load units in parallel from its node to a transmission gate at the return replica
* that sits at the node's own level, so no shunt carries dc and no node moves when the range changes.
* the gates are wide because their on resistance adds to the shunt's, and the nmos half does most of
* the conducting at mid-rail.

* input shunt
xrs0a in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0b in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0c in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0d in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0e in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0f in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0g in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0h in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0i in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0j in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0k in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0l in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0m in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0n in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0o in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0p in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0q in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0r in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0s in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0t in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0u in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0v in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0w in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs0x in s0 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xms0n s0 lg vret0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=480 nf=80 ad=69.6 as=71.34 pd=503.2 ps=515.78
xms0p s0 lgb vret0 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=960 nf=160 ad=139.2 as=140.94 pd=1006.4 ps=1018.98

* stage 1 shunt
xrs1a n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1b n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1c n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1d n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1e n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1f n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1g n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1h n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1i n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1j n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1k n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1l n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1m n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1n n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1o n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1p n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1q n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1r n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1s n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs1t n1 s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xms1n s1 lg vret1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78
xms1p s1 lgb vret1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=800 nf=160 ad=116 as=117.45 pd=846.4 ps=856.98

* stage 2 shunt
xrs2a n2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs2b n2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs2c n2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs2d n2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs2e n2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs2f n2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs2g n2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs2h n2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs2i n2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs2j n2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs2k n2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrs2l n2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xms2n s2 lg vret2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.38
xms2p s2 lgb vret2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=240 nf=40 ad=34.8 as=36.54 pd=251.6 ps=264.18

* wire estimates
cws0 s0 vss 10f
cws1 s1 vss 10f
cws2 s2 vss 10f
.ends lna_range
