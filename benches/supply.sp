ibawave supply current awake in both ranges and after a long sleep
.include ../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
ren enable en 50
vlow range 0 pwl(0 0 0.45u 0 0.451u {vdd})
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

rsrc p1 0 50
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50

* the awake operating point in the high range, as a start for the solver
.param low=0
.include awake.nodeset

.control
tran 1n 101u 0 20n
meas tran ion avg i(vdd) from=0.3u to=0.4u
meas tran ionlow avg i(vdd) from=0.85u to=0.95u
meas tran ioff1 avg i(vdd) from=1.95u to=2u
meas tran ioff10 avg i(vdd) from=10.95u to=11u
meas tran ioff100 avg i(vdd) from=100.9u to=101u
let idd_on = -ion*1e3
let idd_on_low = -ionlow*1e3
let idd_off_1us = -ioff1*1e6
let idd_off_10us = -ioff10*1e6
let idd_off = -ioff100*1e6
echo "idd_on_ma = $&idd_on"
echo "idd_on_low_ma = $&idd_on_low"
echo "idd_off_1us_ua = $&idd_off_1us"
echo "idd_off_10us_ua = $&idd_off_10us"
echo "idd_off_ua = $&idd_off"
.endc
.end
