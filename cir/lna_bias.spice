.subckt lna_bias vdd vss en iref pd pre preb vbp1 vbp2 vbp3 vbnl vbnb vret1 vret2

* enable buffer
xmen1n enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen1p enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmen2n awake enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmen2p awake enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmen3n pd awake vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xmen3p pd awake vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
* pd drives the core, reference and bias switches, some 60 fF of gates

* pre pulse timer
xmtc timer enb vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long channel, a few uA: about 90 ns at tt, 160 ns at ss, 60 ns at ff
xmtr timer enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* empties the timer within a few ns of en falling, so that every wake gets a whole pulse
xct timer vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xmt1n timerb timer vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1p timerb timer vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2n done timerb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2p done timerb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pre is high while awake and the timer is not yet done
xmprn1 pre enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmprn2 pre done vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmprp1 prm enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmprp2 pre done prm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmpbn preb pre vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpbp preb pre vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference input
xmnr iref iref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one unit at the reference density

* pmos masters, four units at four unit currents each
xmn1 vbp1 iref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
xmn2 vbp2 iref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
xmn3 vbp3 iref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
xmp1m vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=16 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xmp2m vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=16 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xmp3m vbp3 vbp3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=16 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* 360 uA slews the core's 8 pF line bypass in about 25 ns on wake, and the line's corner
* with that bypass, near 25 MHz, keeps the masters' noise out of the band

* level-shift master
xmpl vbnl vbp3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnl vbnl vbnl snl vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnla snl rnl vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrnlb rnl vss vss sky130_fd_pr__res_high_po w=1.41 l=3.15
* one unit of mls at twice its degeneration: mls carries two unit currents

* buffer sink master
xmpb vbnb vbp3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb vbnb vbnb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbnb vbnb vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* vret replicas
xmpr1 vret1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmnr1 vret1 vret1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmpr2 vret2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmnr2 vret2 vret2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* diodes at the gain stages' density, so n1 and n2 sit where r1 and r2 carry no current
xcr1a vret1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr1b vret1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr1c vret1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr1d vret1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr1e vret1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr1f vret1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr1g vret1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr1h vret1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr1i vret1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr1j vret1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr1k vret1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr1l vret1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr1m vret1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr1n vret1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr1o vret1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* 30 pF: the return must stay an ac ground for r1 down to 100 mhz
xcr2a vret2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr2b vret2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr2c vret2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr2d vret2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr2e vret2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr2f vret2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr2g vret2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr2h vret2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr2i vret2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr2j vret2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr2k vret2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr2l vret2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr2m vret2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr2n vret2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr2o vret2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* power-down switches
xmsl1 vbp1 awake vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmsl2 vbp2 awake vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmsl3 vbp3 awake vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmsn0 iref pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnl vbnl pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnb vbnb pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsr1 vret1 pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsr2 vret2 pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cwenb enb vss 2f
cwawake awake vss 4f
cwpd pd vss 10f
cwtimer timer vss 2f
cwpre pre vss 8f
cwiref iref vss 5f
cwpreb preb vss 3f
cwnl vbnl vss 3f
cwnb vbnb vss 3f
.ends lna_bias
