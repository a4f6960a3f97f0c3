lna_core gain from in to y at 500 MHz, among its neighbours as transistors
.include ../cir/lna_ref.spice
.include ../cir/lna_bias.spice
.include ../cir/lna_range.spice
.include ../cir/lna_buffer.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
vlow range 0 0
rlow range low_gain 50

xref vdd 0 pd iref lna_ref
xbias vdd 0 en low_gain iref pd pre preb vbp1 vbp2 vbp3 vbnl vbnb vret1 vret2 vyp lg lgb lna_bias
xdut vdd 0 in n1 n2 y vbp1 vbp2 vbp3 vbnl vret1 vret2 vyp pd pre preb lg lgb lna_core

* the termination stays in the deck, switched off, because its devices load in as in the amplifier
xrange vdd 0 in vbp1 lg lgb lna_range
xbuffer vdd 0 y n2 out vbnb lna_buffer

* bench coupling
vsrc emf 0 dc 0 ac 1
rsrc emf p1 50
cin p1 in 100p
cout out load 1n
rload load 0 50

* the range's logic and the sources that its switches leave open, at their high-range levels.
* without them the solver fell back to a transient at ss, as in the amplifier's benches
.nodeset v(lg)=0 v(lgb)={vdd} v(xbias.lgx)={vdd} v(xbias.lga)=0 v(xbias.lgc)={vdd} v(xbias.lgd)=0
+ v(xdut.s1n)=0 v(xdut.s1p)={vdd} v(xdut.s3n)=0.55 v(xdut.s3p)={vdd - 0.65}
+ v(xrange.st)={vdd} v(xrange.stp)=0

.control
ac lin 1 500meg 500meg
let gain = v(y) / v(in)
let gain_in_y_db = db(gain)
let buffer_db = db(v(load) / v(y))
echo "gain_in_y_db = $&gain_in_y_db"
echo "buffer_db = $&buffer_db"
.endc
.end
