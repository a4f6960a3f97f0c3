ibawave operating point of the core, awake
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

.control
save all @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmls.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmls.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmls.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[gm]
op
let in_v = v(rfin)
let n1_v = v(xdut.n1)
let n2_v = v(xdut.n2)
let y_v = v(xdut.y)
let out_v = v(rfout)
let i_m1_ma = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_m2_ma = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_m3_ma = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_mls_ma = @m.xdut.xcore.xmls.msky130_fd_pr__nfet_01v8[id] * 1e3
let mls_margin_v = abs(@m.xdut.xcore.xmls.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmls.msky130_fd_pr__nfet_01v8[vdsat])
let mp3_margin_v = abs(@m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
let gm_m1_ms = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e3
let gm_mp1_ms = @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[gm] * 1e3
let idd_ma = -i(vdd) * 1e3
echo "in_v = $&in_v"
echo "n1_v = $&n1_v"
echo "n2_v = $&n2_v"
echo "y_v = $&y_v"
echo "out_v = $&out_v"
echo "i_m1_ma = $&i_m1_ma"
echo "i_m2_ma = $&i_m2_ma"
echo "i_m3_ma = $&i_m3_ma"
echo "i_mls_ma = $&i_mls_ma"
echo "mls_margin_v = $&mls_margin_v"
echo "mp3_margin_v = $&mp3_margin_v"
echo "gm_m1_ms = $&gm_m1_ms"
echo "gm_mp1_ms = $&gm_mp1_ms"
echo "idd_op_ma = $&idd_ma"
.endc
.end
