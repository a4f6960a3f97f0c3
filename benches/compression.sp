ibawave input compression at 500 MHz in both ranges
.include ../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
vlow range 0 0
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

* Each level is held 250 ns and only its last 30 ns are measured, because the tone settles with
* the charge of the 1 nF output capacitor, which moves with a time constant near 150 ns when out clips.
.param start_dbm=-50 step_db=3 levels=16 hold=250n settle=220n

* 20 mV peak of EMF is -30 dBm available from 50 ohm
bemf emf 0 v = 0.02 * pow(10, ({start_dbm} + 30 + {step_db} * min(floor(time / {hold}), {levels} - 1)) / 20)
+ * sin(2 * pi * 500e6 * time)
bwindow window 0 v = time - {hold} * floor(time / {hold}) >= {settle} ? 1 : 0
rsrc emf p1 50
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50

* the awake operating point, as a start for the solver
.include awake.nodeset

.csparam stop = {levels * hold}
.csparam supply = {vdd}

.control
save v(emf) v(load) v(window)

* high range, then low range
tran 80p $&stop 0 80p
wrdata compression_high.txt v(emf) v(load) v(window)
alter vlow dc = $&supply
tran 80p $&stop 0 80p
wrdata compression_low.txt v(emf) v(load) v(window)
.endc
.end
