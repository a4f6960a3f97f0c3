.subckt lna_range vdd vss in vbp1 lg lgb

* active termination
* a diode of 19 nmos units at in, fed its own current by 19 pmos units of mp1's shape on vbp1, so its
* gm is a multiple of 1/rb and its supply error is mp1's. it carries 1.4 mA at tt for 11.6 mS. both
* switches sit at the rails. the pmos switch is 0.18 um long, because its drain is pulled to vss
* while it is off, and at 0.15 um its 1 mm would leak 40 uA at ff and 85 C.
xmt in in st vss sky130_fd_pr__nfet_01v8 l=0.15 w=38 nf=19 ad=5.8 as=5.8 pd=45.8 ps=45.8
xmtp in vbp1 stp vdd sky130_fd_pr__pfet_01v8 l=0.18 w=304 nf=19 ad=46.4 as=46.4 pd=325.8 ps=325.8
xswt st lg vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40 ad=29.0 as=30.45 pd=211.6 ps=222.18
xswtp stp lgb vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=1000 nf=100 ad=145.0 as=147.9 pd=1029.0 ps=1049.58

* off-state pulls
* each source that its switch leaves open is pulled to the far rail, where its device stays off,
* so the node is defined and the operating point converges in either range
xofft st lg vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofftp stp lgb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lna_range
