ibawave wake-up with in and y forced high and out at 1.3 V at the edge, in both ranges
.include ../../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 pwl(0 0 20n 0 21n {vdd})
ren enable en 50
vlow range 0 0
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

vsrc emf 0 dc 0 sin(0 20m 500meg)
rsrc emf p1 50
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50

* the starting state that the sleep switches are meant to prevent
.ic v(rfin)={vdd-0.1} v(xdut.y)={vdd-0.1} v(rfout)=1.3

.csparam supply = {vdd}

.control
save v(emf) v(load) v(en) v(rfin) v(xdut.y) v(rfout)
* high range
tran 20p 1000n 0 20p uic
wrdata wake.txt v(emf) v(load) v(en)
meas tran in_at_edge find v(rfin) at=20n
meas tran y_at_edge find v(xdut.y) at=20n
meas tran out_at_edge find v(rfout) at=20n

* low range, asked for from the start, from the same forced state
alter vlow dc = $&supply
tran 20p 1000n 0 20p uic
wrdata wake_low.txt v(emf) v(load) v(en)
meas tran in_at_edge_low find v(rfin) at=20n
meas tran y_at_edge_low find v(xdut.y) at=20n
meas tran out_at_edge_low find v(rfout) at=20n
.endc
.end
