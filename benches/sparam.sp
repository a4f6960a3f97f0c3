ibawave s-parameters from 10 MHz to 10 GHz
.include ../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
.param low=0
vlow range 0 {low * vdd}
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

* bench coupling and ports
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
cin p1 rfin 100p
cout rfout p2 1n
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50

* the awake operating point, as a start for the solver
.include awake.nodeset

.control
sp dec 50 10meg 10g
let Rbase = 50
wrs2p sparam.s2p
.endc
.end
