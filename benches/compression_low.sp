ibawave input compression at 500 MHz in the low range
.include ../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
.param low=1
vlow range 0 {low * vdd}
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

.include compression_tone.inc

* the awake operating point, as a start for the solver
.include awake.nodeset

.csparam stop = {levels * hold}

.control
save v(emf) v(load) v(window)
tran 80p $&stop 0 80p
wrdata compression_low.txt v(emf) v(load) v(window)
.endc
.end
