ibawave wake-up after a 90 ns sleep between bursts
.include ../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 pwl(0 {vdd} 100n {vdd} 101n 0 190n 0 191n {vdd})
ren enable en 50
xdut rfin rfout en vdd 0 ibawave

vsrc emf 0 dc 0 sin(0 20m 500meg)
rsrc emf p1 50
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50

* the awake operating point, as a start for the solver
.nodeset v(rfin)=0.88 v(xdut.y)=1.15 v(rfout)=0.4 v(xdut.iref)=0.88 v(xdut.vbp1)=0.7 v(xdut.vbp2)=0.7 v(xdut.vbp3)=0.7 v(xdut.vret1)=0.87 v(xdut.vret2)=0.83
+ v(xdut.vbnl)=0.96 v(xdut.vbnb)=0.84 v(xdut.xref.ng)=0.91 v(xdut.xref.nc)=1.1 v(xdut.xref.pg)=0.78 v(xdut.xref.pc)=0.64
+ v(xdut.xref.px)=0.77 v(xdut.xref.n1)=0.23 v(xdut.xref.nm)=0.32 v(xdut.xref.ns)=0.14

.control
save v(emf) v(load) v(en)
tran 20p 1000n 150n 20p
wrdata wake.txt v(emf) v(load) v(en)
.endc
.end
