ibawave noise figure from 200 to 900 MHz
.include ../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
xdut rfin rfout en vdd 0 ibawave

* source with a noiseless 50 ohm, so inoise is the amplifier's own
vsrc emf 0 dc 0 ac 1
rsrc emf p1 50 noisy=0
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50


* the awake operating point, as a start for the solver
.nodeset v(rfin)=0.88 v(xdut.y)=1.15 v(rfout)=0.4 v(xdut.iref)=0.88 v(xdut.vbp1)=0.7 v(xdut.vbp2)=0.7 v(xdut.vbp3)=0.7 v(xdut.vret1)=0.87 v(xdut.vret2)=0.83
+ v(xdut.vbnl)=0.96 v(xdut.vbnb)=0.84 v(xdut.xref.ng)=0.91 v(xdut.xref.nc)=1.1 v(xdut.xref.pg)=0.78 v(xdut.xref.pc)=0.64
+ v(xdut.xref.px)=0.77 v(xdut.xref.n1)=0.23 v(xdut.xref.nm)=0.32 v(xdut.xref.ns)=0.14

.control
noise v(load) vsrc dec 50 10meg 2g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
