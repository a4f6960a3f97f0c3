ibawave noise figure from 200 to 900 MHz
.include ../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
.param low=0
vlow range 0 {low * vdd}
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

* source with a noiseless 50 ohm, so inoise is the amplifier's own
vsrc emf 0 dc 0 ac 1
rsrc emf p1 50 noisy=0
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50

* the awake operating point, as a start for the solver
.include awake.nodeset

.control
noise v(load) vsrc dec 50 10meg 2g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
