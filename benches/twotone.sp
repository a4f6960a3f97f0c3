ibawave two-tone intermodulation with tones at 500 and 510 MHz, high range
.include ../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
.param low=0
vlow range 0 {low * vdd}
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

* each level is held 550 ns and its last 400 ns, four periods of the 10 MHz spacing, are measured.
* the first 150 ns let the 1 nF output capacitor and the input's 100 pF settle after each step.
.param start_dbm=-50 step_db=5 levels=4 settle=150n window=400n hold={settle + window}

* two equal tones, each of 20 mV peak EMF at -30 dBm available from 50 ohm
bemf emf 0 v = 0.02 * pow(10, ({start_dbm} + 30 + {step_db} * min(floor(time / {hold}), {levels} - 1)) / 20)
+ * (sin(2 * pi * 500e6 * time) + sin(2 * pi * 510e6 * time))
bwindow window 0 v = time - {hold} * floor(time / {hold}) >= {settle} ? 1 : 0
rsrc emf p1 50
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50

* the awake operating point, as a start for the solver
.include awake.nodeset

.csparam stop = {levels * hold}

.control
save v(emf) v(load) v(window)

* the step is held at 20 ps for the spectrum. a 10 ps step moved each level's IIP3
* by at most 0.03 dB at tt and ss and took twice as long.
tran 20p $&stop 0 20p
wrdata twotone.txt v(emf) v(load) v(window)
.endc
.end
