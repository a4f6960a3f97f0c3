lna_bias switching points of en and low_gain
.include ../../cir/lna_ref.spice
.include ../../cir/lna_bias.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vlow low_gain 0 0
xref vdd 0 pd iref lna_ref
xbias vdd 0 en low_gain iref pd pre preb vbp1 vbp2 vbp3 vbnl vbnb vret1 vret2 vyp lg lgb lna_bias

* en is swept with low_gain low, then low_gain with en high, and each input's first gate is read
* where it crosses half the supply
.control
op
let top = v(vdd)
let middle = top / 2
set supply = "$&top"
set half = "$&middle"
dc ven 0 $supply 1m
meas dc en_switch_v when v(xbias.enb)=$half cross=1
dc vlow 0 $supply 1m
meas dc low_gain_switch_v when v(lgb)=$half cross=1
.endc
.end
