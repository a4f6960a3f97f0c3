.subckt lna_bias vdd vss en low_gain iref pd pre preb vbp1 vbp2 vbp3 vbnl vbnb vret1 vret2 vyp lg lgb

* enable buffer
xmen1n enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen1p enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmen2n awake enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmen2p awake enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmen3n pd awake vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ pd drives some 60 fF of switch gates
xmen3p pd awake vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7

* pre pulse timer
* four master-shaped pmos in series carry 0.16 to 0.18 of a unit current into the timer, so pre
* tracks the reference across corners
xmtc1 tc1 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtc2 tc2 vbp2 tc1 vdd sky130_fd_pr__pfet_01v8 l=0.18 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtc3 tc3 vbp2 tc2 vdd sky130_fd_pr__pfet_01v8 l=0.18 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtc4 timer vbp2 tc3 vdd sky130_fd_pr__pfet_01v8 l=0.18 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtr timer enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the timer within a few ns of en falling, so every wake gets a whole pulse
xct timer vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.35 pF sets pre near 90 ns at tt
xmt1n timerb timer vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1p timerb timer vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2n done timerb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2p done timerb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first threshold
* the line boosts end when the timer passes about a third of the supply, so that the error amplifiers
* settle vbp1, vbp2 and vbp3m at their own levels, with g1 and g2 still shorted, before pre ends
xme1n earlyb timer vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xme1p earlyb timer vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme2n early earlyb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme2p early earlyb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbtn1 boost enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbtn2 boost early vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbtp1 bm enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmbtp2 boost early bm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmbbn boostb boost vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbbp boostb boost vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pre while awake and not done
xmprn1 pre enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmprn2 pre done vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmprp1 prm enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmprp2 pre done prm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmpbn preb pre vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpbp preb pre vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* range select
* lg is high only while awake, past pre and asked for, so every wake starts in the high range
xmlg1 lgx low_gain lgm1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlg2 lgm1 preb lgm2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlg3 lgm2 awake vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlg4 lgx low_gain vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlg5 lgx preb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlg6 lgx awake vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* range drivers
* lg carries the gates of mp1's 2.4 mm source switch and the low range's nmos switches, lgb those of
* m1's source switch and the pmos switches, some picofarads each, so each gets a tapered chain.
* the chains' pmos are 0.18 um long, because an off pmos of 0.15 um leaks some 40 nA per um at ff
* and 85 C, the corner of the power-down current.
xmlg7 lga lgx vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlg8 lga lgx vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmlg9 lgc lga vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmlg10 lgc lga vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmlg11 lg lgc vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmlg12 lg lgc vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmlg13 lgd lgx vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmlg14 lgd lgx vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmlg15 lgb lgd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmlg16 lgb lgd vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* reference input
xmnr iref iref vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a long finger: the mirrors into the masters set the spread of every stage current under mismatch

* pmos masters
* every nmos copy of iref is a finger of 0.6 um like the diode, 8 um wide for one unit current. each
* master is two units in the shape of the core devices on its line, one 16 um finger a unit for mp1, one
* 6 um finger for mp2 and vret1's replica, and two 4 um fingers for mp3 and vret2's replica. no master is
* a diode: an error amplifier holds its drain at the level of its slaves' drains, so the stage currents
* hold as vdd moves the slaves' drain-source voltage. the sinks are sized for the stage currents that the
* loop gain wants, stage 1 at 1.03 and stage 2 at 0.97 of the unit, so that s11 at -40 c and 1.98 v, the
* noise figure at 85 c and 1.62 v and the core's gain at ff all meet their rows
xmn1 md1 iref vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=16.5 nf=2 ad=2.3925 as=4.785 pd=17.08 ps=34.16
xmn2 md2 iref vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=15.5 nf=2 ad=2.2475 as=4.495 pd=16.08 ps=32.16
xmn3 md3 iref vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmp1m md1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=32 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xmp2m md2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmp3m md3 vbp3m vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* error amplifiers
* each is a five-transistor amplifier on an eighth of a unit current, whose output is its line. the
* targets are vbnb for vbp1 (a unit diode, n1's level), vret2 for vbp2 (n2's level) and iref for vbp3m.
* none of them is fed from its own line, since a target that falls with its line leaves a second,
* dead state. the pairs run in weak inversion, because their inputs sit one nmos vgs above vss, and
* their low gm keeps each loop's crossing under the master's drain pole, with the line's bypass as the
* dominant pole.
xma1t ta1 iref vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma1a oa1 md1 ta1 vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma1b vbp1 vbnb ta1 vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma1c oa1 oa1 vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma1d vbp1 oa1 vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2t ta2 iref vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma2a oa2 md2 ta2 vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma2b vbp2 vret2 ta2 vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma2c oa2 oa2 vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2d vbp2 oa2 vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma3t ta3 iref vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma3a oa3 md3 ta3 vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xma3b vbp3m iref ta3 vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xma3c oa3 oa3 vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma3d vbp3m oa3 vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm3 vdd vbp3m vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=160 nf=8 ad=23.2 as=26.1 pd=162.32 ps=182.61 $ the dominant pole of vbp3m's loop, which has no bypass of its own ahead of the filter: 3.1 pF at tt, 3.4 pF at ss. eight fingers hold its overshoot to 13.5 % at worst over the corners and crossings

* vbp1 boost for pre
* twelve more master units, diode-connected while boost is high, slew the 9.4 pF (10.5 pF at ss) that
* mp1's gate, cc1 and the bypass put on vbp1. they hold a diode's level, not the amplifier's, so they
* leave before pre ends
xmb1s vb1s boostb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=96 nf=12 ad=13.92 as=15.08 pd=99.48 ps=107.77
xmb1p vbp1 vbp1 vb1s vdd sky130_fd_pr__pfet_01v8 l=0.18 w=192 nf=12 ad=27.84 as=32.48 pd=196.8 ps=229.6
xmb1w vbp1 boost vb1n vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmb1n vb1n iref vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06

* vbp2 boost for pre
* eight more master units while boost is high, for mp2, the timer and vret1's replica
xmb2s vb2s boostb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=48 nf=12 ad=6.96 as=7.54 pd=55.74 ps=60.38
xmb2p vbp2 vbp2 vb2s vdd sky130_fd_pr__pfet_01v8 l=0.18 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xmb2w vbp2 boost vb2n vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmb2n vb2n iref vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* vbp3 boost for pre
* four more master units while boost is high, for mp3, vret2's replica and the masters on vbp3m. the
* amplifier alone would take microseconds to slew vbp3m's capacitor and the bypass behind the shorted filter
xmb3s vb3s boostb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=6 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmb3p vbp3m vbp3m vb3s vdd sky130_fd_pr__pfet_01v8 l=0.18 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmb3w vbp3m boost vb3n vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmb3n vb3n iref vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=32 nf=4 ad=4.64 as=5.8 pd=33.16 ps=41.48

* line filter
* 21.9 kohm against the core's 4.6 pf puts vbp3's corner at 1.6 mhz at tt, which keeps the master's and
* the reference's noise off mp3. the filter is shorted while pre is high, so the line settles on the
* amplifier's level during wake. vbp2 needs no filter, because mp2's gate is fed through rg2.
xfilter3 vbp3m vbp3 vss sky130_fd_pr__res_high_po w=0.35 l=21
xmfs3n vbp3m pre vbp3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmfs3p vbp3m preb vbp3 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* level-shift master
* one unit over four load units carries one unit current; mls is six units over two thirds of a unit
xmpl vbnl vbp3m vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnl vbnl vbnl snl vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnla snl rnl1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrnlb rnl1 rnl2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrnlc rnl2 rnl3 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xrnld rnl3 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.15

* buffer sink master
xmpb vbnb vbp3m vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnb vbnb vbnb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbnb vbnb vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* return replicas
* each is a one-unit diode at one unit current, in the shape of the device whose gate its port faces,
* so the load returned to it carries no current. the returns must stay ac grounds down to 100 mhz:
* vret1 and vret2 each have 176 fingers of 20 um by 4 um of nmos capacitor, 106 pf at their bias at
* tt, ss and ff. with half of that the returns lift the loop gain at 100 mhz, and s11 at -40 c and 1.98 v
* with it.
xmpr1 vret1 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnr1 vret1 vret1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcr1 vss vret1 vss vss sky130_fd_pr__nfet_01v8 l=4 w=3520 nf=176 ad=510.4 as=516.2 pd=3618.96 ps=3659.82
xmpr2 vret2 vbp3m vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnr2 vret2 vret2 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ m3's shape, since r2 faces m3's gate
xcr2 vss vret2 vss vss sky130_fd_pr__nfet_01v8 l=4 w=3520 nf=176 ad=510.4 as=516.2 pd=3618.96 ps=3659.82

* replica boost for pre
* while pre is high each return replica gets 32 more units of current and 32 more units of diode
* for its 106 pF, so it charges its capacitor within pre at the level that it keeps afterwards. the switches
* sit at the rails, where they have full gate drive and drop little.
xmbs vboost preb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=384 nf=48 ad=55.68 as=56.84 pd=397.92 ps=406.21
xmbp1 vret1 vbp2 vboost vdd sky130_fd_pr__pfet_01v8 l=0.18 w=192 nf=32 ad=27.84 as=29.58 pd=201.28 ps=213.86
xmbw1 bs1 pre vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=16 ad=9.28 as=10.44 pd=73.28 ps=82.44
xmbn1 vret1 vret1 bs1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xmbp2 vret2 vbp3m vboost vdd sky130_fd_pr__pfet_01v8 l=0.18 w=256 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14
xmbw2 bs2 pre vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=16 ad=9.28 as=10.44 pd=73.28 ps=82.44
xmbn2 vret2 vret2 bs2 vss sky130_fd_pr__nfet_01v8 l=0.5 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86

* y replica for pre
* four unit currents through three quarters of a load unit into a four-unit diode give in's level
* plus the level shift (six unit currents through rf of half a unit), which is y's level. it runs
* only while pre is high.
xmyps vypm preb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmyp vyp vbp2 vypm vdd sky130_fd_pr__pfet_01v8 l=0.18 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xryp1 vyp ryp vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xryp2 vyp ryp vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xryp3 ryp vydiode vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xryp4 ryp vydiode vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xryp5 ryp vydiode vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xryp6 ryp vydiode vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xmnyp vydiode vydiode vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
xcyp vss vyp vss vss sky130_fd_pr__nfet_01v8 l=4 w=240 nf=12 ad=34.8 as=40.6 pd=245 ps=286 $ 7.4 pf at y's level holds vyp while the core's mismatch current flows into it

* power-down switches
xmsl1 vbp1 awake vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmsl2 vbp2 awake vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmsl3 vbp3 awake vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmsd1 md1 pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd2 md2 pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd3 md3 pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsm3 vbp3m awake vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn0 iref pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnl vbnl pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnb vbnb pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsr1 vret1 pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsr2 vret2 pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cwenb enb vss 2f
cwawake awake vss 6f
cwpd pd vss 10f
cwtimer timer vss 2f
cwpre pre vss 8f
cwiref iref vss 5f
cwpreb preb vss 5f
cwnl vbnl vss 3f
cwnb vbnb vss 3f
cwlgx lgx vss 3f
cwlga lga vss 3f
cwlgc lgc vss 5f
cwlgd lgd vss 5f
cwlg lg vss 5f
cwlgb lgb vss 5f
cwm3 vbp3m vss 5f
cwmd1 md1 vss 3f
cwmd2 md2 vss 3f
cwmd3 md3 vss 3f
cwboost boost vss 3f
cwboostb boostb vss 5f
.ends lna_bias
