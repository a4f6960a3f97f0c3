.include lna_ref.spice
.include lna_bias.spice
.include lna_core.spice
.include lna_buffer.spice
.include lna_range.spice

.subckt ibawave rfin rfout en low_gain vdd vss
xref vdd vss pd iref lna_ref
xbias vdd vss en low_gain iref pd pre preb vbp1 vbp2 vbp3 vbnl vbnb vret1 vret2 vyp lg lgb lna_bias
xcore vdd vss rfin n1 n2 y vbp1 vbp2 vbp3 vbnl vret1 vret2 vyp pd pre preb lg lgb lna_core
xrange vdd vss rfin vbp1 lg lgb lna_range
xbuffer vdd vss y n2 rfout vbnb lna_buffer

* wire estimates between blocks
* these are the routes from block to block; each block carries its own internal wiring as well, so
* nodes such as y and pd appear in both on purpose
cwpd pd vss 15f
cwpre pre vss 10f
cwpreb preb vss 5f
cwvbp1 vbp1 vss 10f
cwvbp2 vbp2 vss 10f
cwvbp3 vbp3 vss 10f
cwvbnl vbnl vss 10f
cwvbnb vbnb vss 10f
cwvret1 vret1 vss 10f
cwvret2 vret2 vss 10f
cwvyp vyp vss 10f
cwlg lg vss 10f
cwlgb lgb vss 10f
cwn1 n1 vss 10f
cwn2 n2 vss 10f
cwy y vss 5f
.ends ibawave
