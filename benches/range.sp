ibawave gain range: s-parameters in both ranges, noise and switching of the low range
.include ../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
* vselect picks the range for .sp and .noise through the parameter low, and vlow toggles low_gain
* once in the transient. low is changed with alterparam and reset, so that the operating point of
* each range starts from that range's nodeset
.param low=0
vselect select 0 dc {low * vdd}
vlow range select dc 0 pwl(0 0 400n 0 401n {vdd} 900n {vdd} 901n 0)
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

* ports, the first carrying the -30 dBm tone of the wake bench in the transient
vport1 p1 0 dc 0 ac 1 sin(0 20m 500meg) portnum 1 z0 50
cin p1 rfin 100p
cout rfout p2 1n
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
* open until the noise analysis
rload p2 0 1e12

* the awake operating point, as a start for the solver
.include awake.nodeset

.control
* high range
sp dec 50 10meg 10g
let Rbase = 50
wrs2p range_high.s2p

* low range
alterparam low=1
reset
sp dec 50 10meg 10g
let Rbase = 50
wrs2p range_low.s2p

* The ports' own 50 ohm is noiseless, so port 2 is opened and rload becomes the
* noisy 50 ohm load of the noise bench. Port 1 stays the noiseless source.
alter rload 50
alter @vport2[z0] = 1e12
noise v(p2) vport1 dec 50 10meg 2g
* the spectrum is the plot before the integrated noise
setplot previous
wrdata range_noise.txt inoise_spectrum onoise_spectrum

* 400 ns awake in the high range, then 500 ns after each edge. reset has closed port 2 again,
* so its own 50 ohm is the load
alterparam low=0
reset
save v(p2) v(low_gain)
tran 50p 1400n 0 50p
wrdata range.txt v(p2) v(low_gain)
.endc
.end
