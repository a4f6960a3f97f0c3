lna_buffer alone into 50 ohm
.include ../../cir/lna_buffer.spice

* corner from the kit's nmos threshold shift, since the header gives only vdd and temperature
.param process = {sw_vth0_sky130_fd_pr__nfet_01v8/0.015}
.param ylift = 0
.param ybias = {ylift + (process > 0.5 ? 1.00 : process < -0.5 ? 1.15 : 1.06)}
.param n2bias = {process > 0.5 ? 0.93 : process < -0.5 ? 1.07 : 0.99}
.param iunit = {process > 0.5 ? 57u : process < -0.5 ? 100u : 76u}
.param ratio = 0.4
.param twake = 20n
.csparam ybias = {ybias}
.csparam n2bias = {n2bias}
.csparam iunit = {iunit}
.csparam ratio = {ratio}
.csparam twake = {twake}

vsupply vdd 0 {vdd}

* core outputs
vy ystep 0 dc {ybias} ac 1 pwl(0 {ybias} {twake} {ybias} {twake+1n} {ybias})
vytone ysource ystep dc 0 sin(0 0 500meg)
ry ysource y 600
vn2 n2step 0 dc {n2bias} ac {ratio} 180 pwl(0 {n2bias} {twake} {n2bias} {twake+1n} {n2bias})
vn2tone n2source n2step dc 0 sin(0 0 500meg)
rn2 n2source n2 150

* bias line
iunit 0 vbnb dc {iunit} pwl(0 {iunit} {twake} {iunit} {twake+1n} {iunit})
xunit vbnb vbnb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cunit vbnb 0 2p

xbuffer vdd 0 y n2 out vbnb lna_buffer
ccouple out load 1n
rload load 0 50

.control
save all @m.xbuffer.xfollower.msky130_fd_pr__nfet_01v8[vgs] @m.xbuffer.xfollower.msky130_fd_pr__nfet_01v8[vds] @m.xbuffer.xfollower.msky130_fd_pr__nfet_01v8[vdsat] @m.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vdsat] @m.xbuffer.xupper1.msky130_fd_pr__nfet_01v8[id]
op
let buffer_idd_ma = -i(vsupply)*1e3
let out_v = v(out)
let follower_vgs_v = @m.xbuffer.xfollower.msky130_fd_pr__nfet_01v8[vgs]
let sink_vdsat_v = @m.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin_v = @m.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vds] - sink_vdsat_v
let follower_margin_v = @m.xbuffer.xfollower.msky130_fd_pr__nfet_01v8[vds] - @m.xbuffer.xfollower.msky130_fd_pr__nfet_01v8[vdsat]
let divider_awake_ua = @m.xbuffer.xupper1.msky130_fd_pr__nfet_01v8[id]*1e6
print buffer_idd_ma out_v follower_vgs_v sink_vdsat_v sink_margin_v follower_margin_v divider_awake_ua
set headroom = "$&follower_vgs_v + $&sink_vdsat_v"

* small-signal gain, n2 at 1/2.5 and at 1/3.5 of y
ac lin 1 500meg 500meg
let buffer_gain_db = vdb(load) - vdb(y)
print buffer_gain_db
set smallgain = $&buffer_gain_db
alter @vn2[acmag] = 0.2857
ac lin 1 500meg 500meg
let buffer_gain_weak_db = vdb(load) - vdb(y)
print buffer_gain_weak_db
alter @vn2[acmag] = $&ratio

* loads on y and n2
ac lin 1 900meg 900meg
let cin_ff = 1e15*imag((v(ysource) - v(y))/600/v(y))/(2*pi*900meg)
let cn2_ff = 1e15*imag((v(n2source) - v(n2))/150/v(n2))/(2*pi*900meg)
print cin_ff cn2_ff

* high-pass corner from n2 to the sink gate
ac dec 100 100k 1g
let coupling = mag(v(xbuffer.gate)/v(n2))
let coupling = coupling/coupling[length(coupling) - 1]
let f = real(frequency)
let k = 0
while coupling[k] < 0.7071
  let k = k + 1
end
let above = coupling[k] - 0.7071
let below = 0.7071 - coupling[k - 1]
let coupling_corner_mhz = (f[k - 1] + (f[k] - f[k - 1])*below/(below + above))/1e6
print coupling_corner_mhz

* buffer share of the stack at 0.3 V peak on y
let buffer_stack_v = 0.3 + $headroom + 0.3*10^($smallgain/20)
print buffer_stack_v

* large signal
* each level is a fixed-step transient of 300 ns, six time constants of the 1 nF into 50 ohm, so
* that out's mean has moved to where the rectified current leaves it. the last ten periods are taken.
set lastamp = 0
set lastdev = 0
set found = 0
set first = 1
foreach a 0.02 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8
  let b = -$a*ratio
  alter @vytone[sin] = [ 0 $a 500meg ]
  alter @vn2tone[sin] = [ 0 $&b 500meg ]
  tran 20p 300n 0 20p
  linearize v(y) v(load)
  let points = length(time)
  let window = 10*2n/20p
  let t = time[points - window, points - 1]
  let ywin = v(y)
  let ywin = ywin[points - window, points - 1]
  let lwin = v(load)
  let lwin = lwin[points - window, points - 1]
  let phase = 2*pi*500meg*t
  let yamp = 2*sqrt(mean(ywin*cos(phase))^2 + mean(ywin*sin(phase))^2)
  let lamp = 2*sqrt(mean(lwin*cos(phase))^2 + mean(lwin*sin(phase))^2)
  let gain = 20*log10(lamp/yamp)
  if $first = 1
    set reference = $&gain
    set first = 0
  end
  let deviation = gain - $reference
  echo "level: y $&yamp V peak, gain $&gain dB"

  * interpolated in y's amplitude at the node
  let lastamp = $lastamp
  let lastdev = $lastdev
  let slope = (deviation - lastdev)/(yamp - lastamp)
  if lastamp < 0.3 & yamp >= 0.3
    let compress_03_db = lastdev + slope*(0.3 - lastamp)
    print compress_03_db
  end
  if lastamp < 0.4 & yamp >= 0.4
    let compress_04_db = lastdev + slope*(0.4 - lastamp)
    print compress_04_db
  end
  if $found = 0 & abs(deviation) >= 1
    let y_p1db_v = lastamp + (yamp - lastamp)*(1 - abs(lastdev))/(abs(deviation) - abs(lastdev))
    print y_p1db_v
    set found = 1
  end
  set lastamp = $&yamp
  set lastdev = $&deviation
end

* a level that never compresses by 1 dB voids the run rather than leaving the figure out
if $found = 0
  echo "error: y_p1db_v not reached by 0.8 V on the source"
end
alter @vytone[sin] = [ 0 0 500meg ]
alter @vn2tone[sin] = [ 0 0 500meg ]

* sleep state
alter vy dc = 0
alter vn2 dc = 0
alter iunit dc = 0
op
let sleep_out_v = v(out)
let sleep_idd_ua = -i(vsupply)*1e6
let divider_sleep_ua = @m.xbuffer.xupper1.msky130_fd_pr__nfet_01v8[id]*1e6
print sleep_out_v sleep_idd_ua divider_sleep_ua

* wake from sleep under a 10 mV tone on y
let rise = $&twake + 1n
alter @vy[pwl] = [ 0 0 $&twake 0 $&rise $&ybias ]
alter @vn2[pwl] = [ 0 0 $&twake 0 $&rise $&n2bias ]
alter @iunit[pwl] = [ 0 0 $&twake 0 $&rise $&iunit ]
let b = -0.01*$&ratio
alter @vytone[sin] = [ 0 0.01 500meg ]
alter @vn2tone[sin] = [ 0 $&b 500meg ]
tran 10p 500n 0 10p
linearize v(load) v(out)
let load = v(load)
let outv = v(out)
let points = length(load)
let half = 1n/10p
let period = 2n/10p
let first = $&twake/10p

* difference the load voltage half a tone period apart. the tone doubles and the slow recovery of
* the 1 nF cancels, so the peak-to-peak of each period gives the tone amplitude.
let tone = load[half, points - 1] - load[0, points - 1 - half]
let cycles = floor((length(tone) - first)/period)
let amplitude = vector(cycles)
let level = vector(cycles)
let k = 0
while k < cycles
  let segment = tone[first + k*period, first + (k + 1)*period - 1]
  let amplitude[k] = (vecmax(segment) - vecmin(segment))/4
  let level[k] = mean(outv[first + k*period, first + (k + 1)*period - 1])
  let k = k + 1
end

let settled = mean(amplitude[cycles - 10, cycles - 1])
let error_db = abs(20*log10(amplitude/settled))
let last = -1
let k = 0
while k < cycles
  if error_db[k] > 0.5
    let last = k
  end
  let k = k + 1
end
let wake_settle_ns = ((last + 1)*period + half)*10p/1n
let wake_step_v = mean(outv[points - period, points - 1]) - outv[0]
let wake_lowest_v = vecmin(level) - outv[0]
print wake_settle_ns wake_step_v wake_lowest_v
.endc

.end
