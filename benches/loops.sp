ibawave error amplifier loops: a current step into each pmos master's drain, in both ranges
.include ../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
.param low=0
vlow range 0 {low * vdd}
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

* bench coupling and load
rsource source 0 50
cin source rfin 100p
cout rfout load 1n
rload load 0 50

* steps into the masters' drains
* each source reaches its drain node by the flattened name, through a 0 V source that records the
* current. vbp2 settles fastest, so it steps first, with a 200 ns window. vbp1 and vbp3m still creep
* 200 ns after their steps, while g1 charges through rg1 and vbp3 through the line filter, so each
* has 300 ns. vbp3m steps last, because it moves vbnb and vret2, the targets of the other two loops.
* a step of 1 uA is under 1 % of a master's current. half of it moved vbp3m's overshoot, the only
* one above 1 %, by about 1 % of itself at tt, ss and ff.
.param step=1u
iloop2 0 drive2 pwl(0 0 50n 0 50.1n {step})
vdrive2 drive2 xdut.xbias.md2 0
iloop1 0 drive1 pwl(0 0 250n 0 250.1n {step})
vdrive1 drive1 xdut.xbias.md1 0
iloop3 0 drive3 pwl(0 0 550n 0 550.1n {step})
vdrive3 drive3 xdut.xbias.md3 0

* the lines step by about a millivolt, so reltol is a thousand times below its default. at a hundred
* times below, vbp3m's overshoot still moved by some 2 % of itself.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

* the awake operating point, as a start for the solver
.include awake.nodeset

.control
save v(xdut.vbp1) v(xdut.vbp2) v(xdut.xbias.vbp3m) i(vdrive1) i(vdrive2) i(vdrive3)

* high range
tran 100p 860n 0 100p
wrdata loops_high.txt v(xdut.vbp1) v(xdut.vbp2) v(xdut.xbias.vbp3m) i(vdrive1) i(vdrive2) i(vdrive3)

* low range, from its own nodeset as in the range bench
alterparam low=1
reset
tran 100p 860n 0 100p
wrdata loops_low.txt v(xdut.vbp1) v(xdut.vbp2) v(xdut.xbias.vbp3m) i(vdrive1) i(vdrive2) i(vdrive3)
.endc
.end
