ibawave wake-up from the en-low operating point under a 500 MHz tone
.include ../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 pwl(0 0 20n 0 21n {vdd})
ren enable en 50
vlow range 0 0
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

* -30 dBm available from a 50 ohm source
vsrc emf 0 dc 0 sin(0 20m 500meg)
rsrc emf p1 50
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50

.csparam supply = {vdd}

.control
save v(emf) v(load) v(en) v(xdut.pre)
* high range
tran 20p 1000n 0 20p
wrdata wake.txt v(emf) v(load) v(en)
meas tran en_rise when v(en)=0.8 rise=1
meas tran pre_fall when v(xdut.pre)=0.8 fall=last
let pre_ns = (pre_fall - en_rise) * 1e9
echo "pre_ns = $&pre_ns"

* low range, asked for from the start: lna_bias holds the high range through pre and switches to
* the low range after it, so the low range's own settling is counted
alter vlow dc = $&supply
tran 20p 1000n 0 20p
wrdata wake_low.txt v(emf) v(load) v(en)
.endc
.end
