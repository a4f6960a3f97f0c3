ibawave capacitors of the core and of the bias lines, with rg1 and vbp3's filter, each alone at its awake bias, at 1 MHz
.include ../../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
vlow range 0 0
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

rsrc p1 0 50
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50

* copies of the core's capacitors and gates, outside the amplifier
* each is driven by a source of its own, set to the amplifier's operating point below, so that only
* the copy's current is read. the pmos copies have their own rail, which is an ideal ac ground.
vrail rail 0 {vdd}
vgbp1 gbp1 0 dc 0 ac 1
xcbp1 rail gbp1 rail rail sky130_fd_pr__pfet_01v8 l=4 w=240 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06
vgbp2 gbp2 0 dc 0 ac 1
xcbp2 rail gbp2 rail rail sky130_fd_pr__pfet_01v8 l=4 w=240 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06
vgbp3 gbp3 0 dc 0 ac 1
xcbp3 rail gbp3 rail rail sky130_fd_pr__pfet_01v8 l=4 w=240 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06
vgm3 gm3 0 dc 0 ac 1
xcm3 rail gm3 rail rail sky130_fd_pr__pfet_01v8 l=4 w=160 nf=8 ad=23.2 as=26.1 pd=162.32 ps=182.61

* mp1 and mp2 with their drains held at n1 and n2
vgp1 gp1 0 dc 0 ac 1
vdp1 dp1 0 dc 0
xmp1k dp1 gp1 rail rail sky130_fd_pr__pfet_01v8 l=0.18 w=144 nf=9 ad=23.2 as=23.2 pd=162.9 ps=162.9
xmp1s dp1 gp1 rail rail sky130_fd_pr__pfet_01v8 l=0.18 w=1040 nf=65 ad=153.12 as=153.12 pd=1075.14 ps=1075.14
vgp2 gp2 0 dc 0 ac 1
vdp2 dp2 0 dc 0
xmp2 dp2 gp2 rail rail sky130_fd_pr__pfet_01v8 l=0.18 w=108 nf=18 ad=15.66 as=17.4 pd=113.22 ps=125.8

* mim, with the dc voltage that each sees in the core
vgc1 gc1 0 dc 0 ac 1
xcc1a gc1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcc1b gc1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
vgc2 gc2 0 dc 0 ac 1
xcc2 gc2 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
vgcf gcf 0 dc 0 ac 1
xcf gcf 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
vgnl gnl 0 dc 0 ac 1
xcbnl gnl 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* nmos capacitors of lna_bias on vret1, vret2 and vyp
vgr_1 gret1 0 dc 0 ac 1
xcr1 0 gret1 0 0 sky130_fd_pr__nfet_01v8 l=4 w=3520 nf=176 ad=510.4 as=516.2 pd=3618.96 ps=3659.82
vgr_2 gret2 0 dc 0 ac 1
xcr2 0 gret2 0 0 sky130_fd_pr__nfet_01v8 l=4 w=3520 nf=176 ad=510.4 as=516.2 pd=3618.96 ps=3659.82
vgyp gyp 0 dc 0 ac 1
xcyp 0 gyp 0 0 sky130_fd_pr__nfet_01v8 l=4 w=240 nf=12 ad=34.8 as=40.6 pd=245 ps=286

* vbp3's filter between two sources at vbp3
vgf3 gf3 0 dc 0 ac 1
vbf3 bf3 0 dc 0
xfilter3 gf3 bf3 0 sky130_fd_pr__res_high_po w=0.35 l=21

* rg1 between two sources at vbp1, carrying no dc as in the core
vgr1 gr1 0 dc 0 ac 1
vbr1 br1 0 dc 0
xrg1 gr1 br1 0 sky130_fd_pr__res_high_po w=0.35 l=10.5

.csparam supply = {vdd}

.control
op
let bias_bp1 = v(xdut.vbp1)
let bias_bp2 = v(xdut.vbp2)
let bias_bp3 = v(xdut.vbp3)
let bias_bp3m = v(xdut.xbias.vbp3m)
let bias_n1 = v(xdut.n1)
let bias_n2 = v(xdut.n2)
let bias_c1 = v(rfin) - v(xdut.vbp1)
let bias_c2 = v(xdut.n1) - v(xdut.vbp2)
let bias_cf = v(xdut.y) - v(rfin)
let bias_nl = v(xdut.vbnl)
let bias_ret1 = v(xdut.vret1)
let bias_ret2 = v(xdut.vret2)
* vyp is held at y's awake level only while pre is high, which is when its capacitor works
let bias_yp = v(xdut.y)
let vsg_bp1_v = $&supply - bias_bp1
let vsg_bp2_v = $&supply - bias_bp2
echo "vsg_bp1_v = $&vsg_bp1_v"
echo "vsg_bp2_v = $&vsg_bp2_v"
alter vgbp1 dc = $&bias_bp1
alter vgbp2 dc = $&bias_bp2
alter vgbp3 dc = $&bias_bp3
alter vgm3 dc = $&bias_bp3m
alter vgp1 dc = $&bias_bp1
alter vdp1 dc = $&bias_n1
alter vgp2 dc = $&bias_bp2
alter vdp2 dc = $&bias_n2
alter vgc1 dc = $&bias_c1
alter vgc2 dc = $&bias_c2
alter vgcf dc = $&bias_cf
alter vgnl dc = $&bias_nl
alter vgr1 dc = $&bias_bp1
alter vbr1 dc = $&bias_bp1
alter vgr_1 dc = $&bias_ret1
alter vgr_2 dc = $&bias_ret2
alter vgyp dc = $&bias_yp
alter vgf3 dc = $&bias_bp3
alter vbf3 dc = $&bias_bp3

ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c_cbp1_pf = abs(imag(i(vgbp1))) / w * 1e12
let c_cbp2_pf = abs(imag(i(vgbp2))) / w * 1e12
let c_cbp3_pf = abs(imag(i(vgbp3))) / w * 1e12
let c_cm3_pf = abs(imag(i(vgm3))) / w * 1e12
let c_mp1_gate_pf = abs(imag(i(vgp1))) / w * 1e12
let c_mp2_gate_pf = abs(imag(i(vgp2))) / w * 1e12
let c_cc1_pf = abs(imag(i(vgc1))) / w * 1e12
let c_cc2_pf = abs(imag(i(vgc2))) / w * 1e12
let c_cf_pf = abs(imag(i(vgcf))) / w * 1e12
let c_cbnl_pf = abs(imag(i(vgnl))) / w * 1e12
let r_rg1_kohm = 1 / abs(real(i(vgr1))) / 1e3
let c_cr1_pf = abs(imag(i(vgr_1))) / w * 1e12
let c_cr2_pf = abs(imag(i(vgr_2))) / w * 1e12
let c_cyp_pf = abs(imag(i(vgyp))) / w * 1e12
let r_filter3_kohm = 1 / abs(real(i(vgf3))) / 1e3
let c_bp1_pre_pf = c_cbp1_pf + c_mp1_gate_pf + c_cc1_pf
let corner_bp3_mhz = 1 / (2 * pi * r_filter3_kohm * c_cbp3_pf) * 1e3
* rg2 has rg1's shape
let corner_g1_mhz = 1 / (2 * pi * r_rg1_kohm * (c_cc1_pf + c_mp1_gate_pf)) * 1e3
let corner_g2_mhz = 1 / (2 * pi * r_rg1_kohm * (c_cc2_pf + c_mp2_gate_pf)) * 1e3
echo "c_cbp1_pf = $&c_cbp1_pf"
echo "c_cbp2_pf = $&c_cbp2_pf"
echo "c_cbp3_pf = $&c_cbp3_pf"
echo "c_cm3_pf = $&c_cm3_pf"
echo "c_mp1_gate_pf = $&c_mp1_gate_pf"
echo "c_mp2_gate_pf = $&c_mp2_gate_pf"
echo "c_cc1_pf = $&c_cc1_pf"
echo "c_cc2_pf = $&c_cc2_pf"
echo "c_cf_pf = $&c_cf_pf"
echo "c_cbnl_pf = $&c_cbnl_pf"
echo "r_rg1_kohm = $&r_rg1_kohm"
echo "corner_g1_mhz = $&corner_g1_mhz"
echo "corner_g2_mhz = $&corner_g2_mhz"
echo "c_cr1_pf = $&c_cr1_pf"
echo "c_cr2_pf = $&c_cr2_pf"
echo "c_cyp_pf = $&c_cyp_pf"
echo "c_bp1_pre_pf = $&c_bp1_pre_pf"
echo "r_filter3_kohm = $&r_filter3_kohm"
echo "corner_bp3_mhz = $&corner_bp3_mhz"
.endc
.end
