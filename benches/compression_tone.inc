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
