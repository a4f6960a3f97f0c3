ibawave operating point of the core, awake, in both ranges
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

.csparam supply = {vdd}

.control
save all
+ @m.xdut.xcore.xm1k.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1s.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xmp1k.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xmp1s.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xm3x.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmp3x.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xmls.msky130_fd_pr__nfet_01v8[id] @m.xdut.xrange.xmt.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xrange.xmtp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmnr.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xmls.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmls.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xm1k.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xm1s.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xcore.xmp1k.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xcore.xmp1s.msky130_fd_pr__pfet_01v8[gm]
+ @m.xdut.xrange.xmt.msky130_fd_pr__nfet_01v8[gm]

* high range
op
let in_v = v(rfin)
let n1_v = v(xdut.n1)
let n2_v = v(xdut.n2)
let y_v = v(xdut.y)
let out_v = v(rfout)
let i_m1_ma = (@m.xdut.xcore.xm1k.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1s.msky130_fd_pr__nfet_01v8[id]) * 1e3
let i_mp1_ma = abs(@m.xdut.xcore.xmp1k.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmp1s.msky130_fd_pr__pfet_01v8[id]) * 1e3
let i_m2_ma = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_mp2_ma = abs(@m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8[id]) * 1e3
let i_m3_ma = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_mp3_ma = abs(@m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[id]) * 1e3
let i_mls_ma = @m.xdut.xcore.xmls.msky130_fd_pr__nfet_01v8[id] * 1e3
let iref_ua = @m.xdut.xbias.xmnr.msky130_fd_pr__nfet_01v8[id] * 1e6
let unit_m1_ua = i_m1_ma / 74 * 1e3
let unit_mp1k_ua = abs(@m.xdut.xcore.xmp1k.msky130_fd_pr__pfet_01v8[id]) / 9 * 1e6
let unit_mp1s_ua = abs(@m.xdut.xcore.xmp1s.msky130_fd_pr__pfet_01v8[id]) / 65 * 1e6
let unit_m2_ua = i_m2_ma / 18 * 1e3
let unit_m3_ua = i_m3_ma / 14 * 1e3
let unit_mp3_ua = i_mp3_ma / 20 * 1e3
let unit_mls_ua = i_mls_ma / 6 * 1e3
let mls_margin_v = abs(@m.xdut.xcore.xmls.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmls.msky130_fd_pr__nfet_01v8[vdsat])
let mp3_margin_v = abs(@m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
let gm_m1_ms = (@m.xdut.xcore.xm1k.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm1s.msky130_fd_pr__nfet_01v8[gm]) * 1e3
let gm_mp1_ms = (@m.xdut.xcore.xmp1k.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xcore.xmp1s.msky130_fd_pr__pfet_01v8[gm]) * 1e3
let i_mt_ua = @m.xdut.xrange.xmt.msky130_fd_pr__nfet_01v8[id] * 1e6
let vbp1_v = v(xdut.vbp1)
let vbp2_v = v(xdut.vbp2)
let vbp3_v = v(xdut.vbp3)
let s1n_mv = v(xdut.xcore.s1n) * 1e3
let s1p_drop_mv = ($&supply - v(xdut.xcore.s1p)) * 1e3
let idd_ma = -i(vdd) * 1e3
echo "in_v = $&in_v"
echo "n1_v = $&n1_v"
echo "n2_v = $&n2_v"
echo "y_v = $&y_v"
echo "out_v = $&out_v"
echo "i_m1_ma = $&i_m1_ma"
echo "i_mp1_ma = $&i_mp1_ma"
echo "i_m2_ma = $&i_m2_ma"
echo "i_mp2_ma = $&i_mp2_ma"
echo "i_m3_ma = $&i_m3_ma"
echo "i_mp3_ma = $&i_mp3_ma"
echo "i_mls_ma = $&i_mls_ma"
echo "iref_ua = $&iref_ua"
echo "unit_m1_ua = $&unit_m1_ua"
echo "unit_mp1k_ua = $&unit_mp1k_ua"
echo "unit_mp1s_ua = $&unit_mp1s_ua"
echo "unit_m2_ua = $&unit_m2_ua"
echo "unit_m3_ua = $&unit_m3_ua"
echo "unit_mp3_ua = $&unit_mp3_ua"
echo "unit_mls_ua = $&unit_mls_ua"
echo "mls_margin_v = $&mls_margin_v"
echo "mp3_margin_v = $&mp3_margin_v"
echo "gm_m1_ms = $&gm_m1_ms"
echo "gm_mp1_ms = $&gm_mp1_ms"
echo "i_mt_off_ua = $&i_mt_ua"
echo "vbp1_v = $&vbp1_v"
echo "vbp2_v = $&vbp2_v"
echo "vbp3_v = $&vbp3_v"
echo "s1n_mv = $&s1n_mv"
echo "s1p_drop_mv = $&s1p_drop_mv"
echo "idd_op_ma = $&idd_ma"

* low range
* lna_bias passes low_gain to lg once pre is over, which it is at the operating point
alter vlow dc = $&supply
op
let in_low_v = v(rfin)
let n1_low_v = v(xdut.n1)
let n2_low_v = v(xdut.n2)
let y_low_v = v(xdut.y)
let lg_low_v = v(xdut.lg)
let i_m1k_low_ma = @m.xdut.xcore.xm1k.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_m1s_low_ua = @m.xdut.xcore.xm1s.msky130_fd_pr__nfet_01v8[id] * 1e6
let i_m2_low_ma = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_m3_low_ma = (@m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm3x.msky130_fd_pr__nfet_01v8[id]) * 1e3
let i_mp3_low_ma = abs(@m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmp3x.msky130_fd_pr__pfet_01v8[id]) * 1e3
let i_mt_low_ma = @m.xdut.xrange.xmt.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_mtp_low_ma = abs(@m.xdut.xrange.xmtp.msky130_fd_pr__pfet_01v8[id]) * 1e3
let gm_m1_low_ms = (@m.xdut.xcore.xm1k.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm1s.msky130_fd_pr__nfet_01v8[gm]) * 1e3
let gm_mp1_low_ms = (@m.xdut.xcore.xmp1k.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xcore.xmp1s.msky130_fd_pr__pfet_01v8[gm]) * 1e3
let gm_mt_low_ms = @m.xdut.xrange.xmt.msky130_fd_pr__nfet_01v8[gm] * 1e3
let s3n_low_mv = v(xdut.xcore.s3n) * 1e3
let s3p_drop_low_mv = ($&supply - v(xdut.xcore.s3p)) * 1e3
let st_low_mv = v(xdut.xrange.st) * 1e3
let stp_drop_low_mv = ($&supply - v(xdut.xrange.stp)) * 1e3
let idd_low_ma = -i(vdd) * 1e3
echo "in_low_v = $&in_low_v"
echo "n1_low_v = $&n1_low_v"
echo "n2_low_v = $&n2_low_v"
echo "y_low_v = $&y_low_v"
echo "lg_low_v = $&lg_low_v"
echo "i_m1k_low_ma = $&i_m1k_low_ma"
echo "i_m1s_low_ua = $&i_m1s_low_ua"
echo "i_m2_low_ma = $&i_m2_low_ma"
echo "i_m3_low_ma = $&i_m3_low_ma"
echo "i_mp3_low_ma = $&i_mp3_low_ma"
echo "i_mt_low_ma = $&i_mt_low_ma"
echo "i_mtp_low_ma = $&i_mtp_low_ma"
echo "gm_m1_low_ms = $&gm_m1_low_ms"
echo "gm_mp1_low_ms = $&gm_mp1_low_ms"
echo "gm_mt_low_ms = $&gm_mt_low_ms"
echo "s3n_low_mv = $&s3n_low_mv"
echo "s3p_drop_low_mv = $&s3p_drop_low_mv"
echo "st_low_mv = $&st_low_mv"
echo "stp_drop_low_mv = $&stp_drop_low_mv"
echo "idd_op_low_ma = $&idd_low_ma"
.endc
.end
