ibawave wake-up after a 90 ns sleep between bursts
.include ../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 pwl(0 {vdd} 100n {vdd} 101n 0 190n 0 191n {vdd})
ren enable en 50
.param low=0
vlow range 0 {low * vdd}
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

vsrc emf 0 dc 0 sin(0 20m 500meg)
rsrc emf p1 50
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50

* the awake operating point, as a start for the solver
.include awake.nodeset

.csparam supply = {vdd}

.control
save v(emf) v(load) v(en) v(xdut.pre)
* high range
tran 20p 1000n 150n 20p
wrdata wake.txt v(emf) v(load) v(en)
meas tran en_rise when v(en)=0.8 rise=1
meas tran pre_fall when v(xdut.pre)=0.8 fall=last
let pre_ns = (pre_fall - en_rise) * 1e9
echo "pre_ns = $&pre_ns"

* low range, held from the start: awake in the low range, asleep, then the high range through pre
* and the low range after it, so the low range's own settling is counted
alter vlow dc = $&supply
tran 20p 1000n 150n 20p
wrdata wake_low.txt v(emf) v(load) v(en)
.endc
.end
