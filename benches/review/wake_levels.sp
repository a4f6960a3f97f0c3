ibawave core nodes and bias lines against their awake levels after pre, waking in the high range without a tone
.include ../../cir/ibawave.spice

vdd vdd 0 {vdd}
* op takes the dc value and the transient's operating point the pwl's value at 0, so en is high for
* the awake levels and low when the wake starts. ngspice notes the dc value for both analyses, but
* the transient does start with en low.
ven enable 0 dc {vdd} pwl(0 0 20n 0 21n {vdd})
ren enable en 50
vlow range 0 0
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

rsrc p1 0 50
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50

* the awake operating point in the high range, as a start for the solver. without it op found the
* amplifier with no current at ss. the transient's operating point with en low comes out the same
* with it or without it.
.param low=0
.include ../awake.nodeset

.control
save v(en) v(xdut.pre) v(xdut.xbias.boost)
+ v(xdut.xcore.g1) v(xdut.xcore.g2) v(rfin) v(xdut.y) v(xdut.vbp1) v(xdut.vbp2)
+ v(xdut.vbp3) v(xdut.xbias.vbp3m) v(xdut.vret1) v(xdut.vret2) v(xdut.vbnl) v(xdut.vbnb)

* awake levels
op
let g1_awake = v(xdut.xcore.g1)
let g2_awake = v(xdut.xcore.g2)
let in_awake = v(rfin)
let y_awake = v(xdut.y)
let vbp1_awake = v(xdut.vbp1)
let vbp2_awake = v(xdut.vbp2)
let vbp3_awake = v(xdut.vbp3)
let vbp3m_awake = v(xdut.xbias.vbp3m)
let vret1_awake = v(xdut.vret1)
let vret2_awake = v(xdut.vret2)
let vbnl_awake = v(xdut.vbnl)
let vbnb_awake = v(xdut.vbnb)
set awake = $curplot

* wake from en low
tran 20p 400n 0 20p
meas tran en_rise when v(en)=0.8 rise=1
meas tran pre_fall when v(xdut.pre)=0.8 fall=last
meas tran boost_fall when v(xdut.xbias.boost)=0.8 fall=last
let pre_ns = (pre_fall - en_rise) * 1e9
let boost_ns = (boost_fall - en_rise) * 1e9
echo "pre_ns = $&pre_ns"
echo "boost_ns = $&boost_ns"

* time after pre's end
* set to -1 first, so that if pre_fall fails the second let fails and leaves -1, and the measures 50
* and 100 ns after pre fail as well. a when-measure on a missing vector reads the start of the wave.
let since_pre_ns = time * 0 - 1
let since_pre_ns = (time - pre_fall) * 1e9

* distance from the awake levels
* each figure is a measure of its own on a wave of the distance, and no name is measured twice, so a
* failed measure prints no number rather than an earlier one
let g1_mv = (v(xdut.xcore.g1) - {$awake}.g1_awake) * 1e3
let g2_mv = (v(xdut.xcore.g2) - {$awake}.g2_awake) * 1e3
let in_mv = (v(rfin) - {$awake}.in_awake) * 1e3
let y_mv = (v(xdut.y) - {$awake}.y_awake) * 1e3
let vbp1_mv = (v(xdut.vbp1) - {$awake}.vbp1_awake) * 1e3
let vbp2_mv = (v(xdut.vbp2) - {$awake}.vbp2_awake) * 1e3
let vbp3_mv = (v(xdut.vbp3) - {$awake}.vbp3_awake) * 1e3
let vbp3m_mv = (v(xdut.xbias.vbp3m) - {$awake}.vbp3m_awake) * 1e3
let vret1_mv = (v(xdut.vret1) - {$awake}.vret1_awake) * 1e3
let vret2_mv = (v(xdut.vret2) - {$awake}.vret2_awake) * 1e3
let vbnl_mv = (v(xdut.vbnl) - {$awake}.vbnl_awake) * 1e3
let vbnb_mv = (v(xdut.vbnb) - {$awake}.vbnb_awake) * 1e3
meas tran g1_at_pre_mv find g1_mv when v(xdut.pre)=0.8 fall=last
meas tran g1_pre_50ns_mv find g1_mv when since_pre_ns=50
meas tran g1_pre_100ns_mv find g1_mv when since_pre_ns=100
meas tran g2_at_pre_mv find g2_mv when v(xdut.pre)=0.8 fall=last
meas tran g2_pre_50ns_mv find g2_mv when since_pre_ns=50
meas tran g2_pre_100ns_mv find g2_mv when since_pre_ns=100
meas tran in_at_pre_mv find in_mv when v(xdut.pre)=0.8 fall=last
meas tran in_pre_50ns_mv find in_mv when since_pre_ns=50
meas tran in_pre_100ns_mv find in_mv when since_pre_ns=100
meas tran y_at_pre_mv find y_mv when v(xdut.pre)=0.8 fall=last
meas tran y_pre_50ns_mv find y_mv when since_pre_ns=50
meas tran y_pre_100ns_mv find y_mv when since_pre_ns=100
meas tran vbp1_at_pre_mv find vbp1_mv when v(xdut.pre)=0.8 fall=last
meas tran vbp1_pre_50ns_mv find vbp1_mv when since_pre_ns=50
meas tran vbp1_pre_100ns_mv find vbp1_mv when since_pre_ns=100
meas tran vbp2_at_pre_mv find vbp2_mv when v(xdut.pre)=0.8 fall=last
meas tran vbp2_pre_50ns_mv find vbp2_mv when since_pre_ns=50
meas tran vbp2_pre_100ns_mv find vbp2_mv when since_pre_ns=100
meas tran vbp3_at_pre_mv find vbp3_mv when v(xdut.pre)=0.8 fall=last
meas tran vbp3_pre_50ns_mv find vbp3_mv when since_pre_ns=50
meas tran vbp3_pre_100ns_mv find vbp3_mv when since_pre_ns=100
meas tran vbp3m_at_pre_mv find vbp3m_mv when v(xdut.pre)=0.8 fall=last
meas tran vbp3m_pre_50ns_mv find vbp3m_mv when since_pre_ns=50
meas tran vbp3m_pre_100ns_mv find vbp3m_mv when since_pre_ns=100
meas tran vret1_at_pre_mv find vret1_mv when v(xdut.pre)=0.8 fall=last
meas tran vret1_pre_50ns_mv find vret1_mv when since_pre_ns=50
meas tran vret1_pre_100ns_mv find vret1_mv when since_pre_ns=100
meas tran vret2_at_pre_mv find vret2_mv when v(xdut.pre)=0.8 fall=last
meas tran vret2_pre_50ns_mv find vret2_mv when since_pre_ns=50
meas tran vret2_pre_100ns_mv find vret2_mv when since_pre_ns=100
meas tran vbnl_at_pre_mv find vbnl_mv when v(xdut.pre)=0.8 fall=last
meas tran vbnl_pre_50ns_mv find vbnl_mv when since_pre_ns=50
meas tran vbnl_pre_100ns_mv find vbnl_mv when since_pre_ns=100
meas tran vbnb_at_pre_mv find vbnb_mv when v(xdut.pre)=0.8 fall=last
meas tran vbnb_pre_50ns_mv find vbnb_mv when since_pre_ns=50
meas tran vbnb_pre_100ns_mv find vbnb_mv when since_pre_ns=100
.endc
.end
