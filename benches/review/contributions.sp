ibawave noise contributions at 200 and 900 MHz
.include ../../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
.param low=0
vlow range 0 {low * vdd}
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

vsrc emf 0 dc 0 ac 1
rsrc emf p1 50 noisy=0
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50

* the awake operating point, as a start for the solver
.include ../awake.nodeset

.control
noise v(load) vsrc lin 1 200meg 200meg 1
print all > contributions_200m.txt
noise v(load) vsrc lin 1 900meg 900meg 1
print all > contributions_900m.txt
.endc
.end
