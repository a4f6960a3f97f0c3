ibawave stage currents and supply current awake in the high range at 1.62 and 1.98 V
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

* the awake operating point in the high range at the corner's supply, as a start for the solver at
* either supply
.param low=0
.include ../awake.nodeset

.control
save all
+ @m.xdut.xcore.xm1k.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1s.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xmls.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbuffer.xsink.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmnr.msky130_fd_pr__nfet_01v8[id]

* low supply
alter vdd dc = 1.62
alter ven dc = 1.62
op
let i_m1_162_ma = (@m.xdut.xcore.xm1k.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1s.msky130_fd_pr__nfet_01v8[id]) * 1e3
let i_m2_162_ma = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_m3_162_ma = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_mp3_162_ma = abs(@m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[id]) * 1e3
let i_mls_162_ma = @m.xdut.xcore.xmls.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_sink_162_ma = @m.xdut.xbuffer.xsink.msky130_fd_pr__nfet_01v8[id] * 1e3
let iref_162_ua = @m.xdut.xbias.xmnr.msky130_fd_pr__nfet_01v8[id] * 1e6
let idd_162_ma = -i(vdd) * 1e3
set low = $curplot

* high supply
alter vdd dc = 1.98
alter ven dc = 1.98
op
let i_m1_198_ma = (@m.xdut.xcore.xm1k.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1s.msky130_fd_pr__nfet_01v8[id]) * 1e3
let i_m2_198_ma = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_m3_198_ma = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_mp3_198_ma = abs(@m.xdut.xcore.xmp3.msky130_fd_pr__pfet_01v8[id]) * 1e3
let i_mls_198_ma = @m.xdut.xcore.xmls.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_sink_198_ma = @m.xdut.xbuffer.xsink.msky130_fd_pr__nfet_01v8[id] * 1e3
let iref_198_ua = @m.xdut.xbias.xmnr.msky130_fd_pr__nfet_01v8[id] * 1e6
let idd_198_ma = -i(vdd) * 1e3

* change from 1.62 V
let i_m1_162_ma = {$low}.i_m1_162_ma
let i_m2_162_ma = {$low}.i_m2_162_ma
let i_m3_162_ma = {$low}.i_m3_162_ma
let i_mp3_162_ma = {$low}.i_mp3_162_ma
let i_mls_162_ma = {$low}.i_mls_162_ma
let i_sink_162_ma = {$low}.i_sink_162_ma
let iref_162_ua = {$low}.iref_162_ua
let idd_162_ma = {$low}.idd_162_ma
let m1_change_pct = (i_m1_198_ma / i_m1_162_ma - 1) * 100
let m2_change_pct = (i_m2_198_ma / i_m2_162_ma - 1) * 100
let m3_change_pct = (i_m3_198_ma / i_m3_162_ma - 1) * 100
let mp3_change_pct = (i_mp3_198_ma / i_mp3_162_ma - 1) * 100
let mls_change_pct = (i_mls_198_ma / i_mls_162_ma - 1) * 100
let sink_change_pct = (i_sink_198_ma / i_sink_162_ma - 1) * 100
let iref_change_pct = (iref_198_ua / iref_162_ua - 1) * 100
let idd_change_pct = (idd_198_ma / idd_162_ma - 1) * 100
echo "i_m1_162_ma = $&i_m1_162_ma"
echo "i_m1_198_ma = $&i_m1_198_ma"
echo "m1_change_pct = $&m1_change_pct"
echo "i_m2_162_ma = $&i_m2_162_ma"
echo "i_m2_198_ma = $&i_m2_198_ma"
echo "m2_change_pct = $&m2_change_pct"
echo "i_m3_162_ma = $&i_m3_162_ma"
echo "i_m3_198_ma = $&i_m3_198_ma"
echo "m3_change_pct = $&m3_change_pct"
echo "i_mp3_162_ma = $&i_mp3_162_ma"
echo "i_mp3_198_ma = $&i_mp3_198_ma"
echo "mp3_change_pct = $&mp3_change_pct"
echo "i_mls_162_ma = $&i_mls_162_ma"
echo "i_mls_198_ma = $&i_mls_198_ma"
echo "mls_change_pct = $&mls_change_pct"
echo "i_sink_162_ma = $&i_sink_162_ma"
echo "i_sink_198_ma = $&i_sink_198_ma"
echo "sink_change_pct = $&sink_change_pct"
echo "iref_162_ua = $&iref_162_ua"
echo "iref_198_ua = $&iref_198_ua"
echo "iref_change_pct = $&iref_change_pct"
echo "idd_162_ma = $&idd_162_ma"
echo "idd_198_ma = $&idd_198_ma"
echo "idd_change_pct = $&idd_change_pct"
.endc
.end
