lna_ref start-up, settled current and power-down current
.include ../../cir/lna_ref.spice

vsupply vdd 0 {vdd}
xref vdd 0 pd iref lna_ref

* pd driver
vdriver vdriver 0 {vdd}
vwake wake 0 pwl(0 0 20n 0 21n {vdd} 320n {vdd} 321n 0)
xdrivep pd wake vdriver vdriver sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdriven pd wake 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cpd pd 0 15f

* unit nmos load
vsense iref load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* zero-current state
.ic v(vdd)={vdd} v(vdriver)={vdd} v(pd)={vdd} v(iref)=0 v(load)=0
+ v(xref.pg)={vdd} v(xref.pc)={vdd} v(xref.px)={vdd} v(xref.pb)={vdd} v(xref.pa)={vdd} v(xref.po)={vdd}
+ v(xref.rz1)={vdd} v(xref.ng)=0 v(xref.nc)=0 v(xref.n1)=0 v(xref.nm)=0 v(xref.ns)=0
+ v(xref.rb1)=0 v(xref.rb2)=0 v(xref.su)=0 v(xref.pdb)=0

.control
tran 0.05n 1u uic

* settled current, then the last exit from a 1 % band
meas tran settled avg i(vsense) from=250n to=300n
meas tran pd_fall when v(pd)={vdd/2} fall=1
let deviation = abs(i(vsense)/settled - 1) * (time lt 300n)
meas tran band_exit when deviation=0.01 cross=last

* supply current awake, and long after pd rises
meas tran supply_on avg i(vsupply) from=250n to=300n
meas tran supply_off avg i(vsupply) from=900n to=1u

let ref_start_ns = (band_exit - pd_fall) * 1e9
let iref_ua = settled * 1e6
let idd_on_ua = -supply_on * 1e6
let idd_off_na = -supply_off * 1e9
print ref_start_ns iref_ua idd_on_ua idd_off_na
.endc

.end
