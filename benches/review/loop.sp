ibawave stage gains at 500 MHz, and the gain and phase from in to y and the input admittance at 900 MHz, in both ranges
.include ../../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
.param low=0
vlow range 0 {low * vdd}
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

vsrc emf 0 dc 0 ac 1
rsrc emf p1 50
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50

* the awake operating point, as a start for the solver
.include ../awake.nodeset

.control
* high range
ac lin 1 500meg 500meg
let stage1 = mag(v(xdut.n1) / v(rfin))
let stage2 = mag(v(xdut.n2) / v(xdut.n1))
let stage3 = mag(v(xdut.y) / v(xdut.n2))
echo "stage1_500m = $&stage1"
echo "stage2_500m = $&stage2"
echo "stage3_500m = $&stage3"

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

* low range, from its own nodeset
alterparam low=1
reset
ac lin 1 500meg 500meg
let stage1 = mag(v(xdut.n1) / v(rfin))
let stage2 = mag(v(xdut.n2) / v(xdut.n1))
let stage3 = mag(v(xdut.y) / v(xdut.n2))
echo "stage1_500m_low = $&stage1"
echo "stage2_500m_low = $&stage2"
echo "stage3_500m_low = $&stage3"

ac lin 1 900meg 900meg
let a = v(xdut.y) / v(rfin)
let gain_in_y_db = db(a)
let lag_in_y_deg = 180 - ph(a) * 180 / pi
let zin = v(p1) / ((v(emf) - v(p1)) / 50)
let rezin_ohm = real(zin)
let imzin_ohm = imag(zin)
echo "gain_in_y_900m_low_db = $&gain_in_y_db"
echo "lag_in_y_900m_low_deg = $&lag_in_y_deg"
echo "rezin_900m_low_ohm = $&rezin_ohm"
echo "imzin_900m_low_ohm = $&imzin_ohm"
.endc
.end
