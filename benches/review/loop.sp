ibawave gain and phase from in to y, and the input admittance, at 900 MHz
.include ../../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
xdut rfin rfout en vdd 0 ibawave

vsrc emf 0 dc 0 ac 1
rsrc emf p1 50
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50


* the awake operating point, as a start for the solver
.nodeset v(rfin)=0.88 v(xdut.y)=1.15 v(rfout)=0.4 v(xdut.iref)=0.88 v(xdut.vbp1)=0.7 v(xdut.vbp2)=0.7 v(xdut.vbp3)=0.7 v(xdut.vret1)=0.87 v(xdut.vret2)=0.83
+ v(xdut.vbnl)=0.96 v(xdut.vbnb)=0.84 v(xdut.xref.ng)=0.91 v(xdut.xref.nc)=1.1 v(xdut.xref.pg)=0.78 v(xdut.xref.pc)=0.64
+ v(xdut.xref.px)=0.77 v(xdut.xref.n1)=0.23 v(xdut.xref.nm)=0.32 v(xdut.xref.ns)=0.14

.control
ac lin 1 900meg 900meg
let a = v(xdut.y) / v(rfin)
let gain_in_y_db = db(a)
let lag_in_y_deg = 180 - ph(a) * 180 / pi
let zin = v(p1) / ((v(emf) - v(p1)) / 50)
let rezin_ohm = real(zin)
let imzin_ohm = imag(zin)
echo "gain_in_y_900m_db = $&gain_in_y_db"
echo "lag_in_y_900m_deg = $&lag_in_y_deg"
echo "rezin_900m_ohm = $&rezin_ohm"
echo "imzin_900m_ohm = $&imzin_ohm"
.endc
.end
