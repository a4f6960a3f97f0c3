lna_core gain from in to y at 500 MHz, among its neighbours as transistors
.include ../cir/lna_ref.spice
.include ../cir/lna_bias.spice
.include ../cir/lna_range.spice
.include ../cir/lna_buffer.spice

* the blocks are wired and named as in ibawave, so that the awake nodeset reaches them, but without
* the amplifier's wire estimates, which the extracted core would count twice
.subckt core_chain rfin rfout en low_gain vdd vss
xref vdd vss pd iref lna_ref
xbias vdd vss en low_gain iref pd pre preb vbp1 vbp2 vbp3 vbnl vbnb vret1 vret2 vyp lg lgb lna_bias
xcore vdd vss rfin n1 n2 y vbp1 vbp2 vbp3 vbnl vret1 vret2 vyp pd pre preb lg lgb lna_core
* the termination stays in the deck, switched off, because its devices load in as in the amplifier
xrange vdd vss rfin vbp1 lg lgb lna_range
xbuffer vdd vss y n2 rfout vbnb lna_buffer
.ends core_chain

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
.param low=0
vlow range 0 {low * vdd}
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 core_chain

* bench coupling
vsrc emf 0 dc 0 ac 1
rsrc emf p1 50
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50

* the awake operating point, as a start for the solver
.include awake.nodeset

.control
ac lin 1 500meg 500meg
let gain = v(xdut.y) / v(rfin)
let gain_in_y_db = db(gain)
let buffer_db = db(v(load) / v(xdut.y))
echo "gain_in_y_db = $&gain_in_y_db"
echo "buffer_db = $&buffer_db"
.endc
.end
