ibawave recovery from a 0.6 V step at the input
.include ../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
.param low=0
vlow range 0 {low * vdd}
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

* the step stands for an antenna switch; it lifts in well above its level
vstep step 0 pwl(0 0 100n 0 101n 0.6)
vtone emf step dc 0 sin(0 20m 500meg)
rsrc emf p1 50
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50

* the awake operating point, as a start for the solver
.include awake.nodeset

.control
save v(emf) v(load) v(step) v(rfin)
tran 20p 1000n 0 20p
wrdata upset.txt v(emf) v(load) v(step)
meas tran in_peak max v(rfin) from=100n to=150n
echo "upset_in_peak_v = $&in_peak"
.endc
.end
