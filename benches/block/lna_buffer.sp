lna_buffer alone into 50 ohm
.include ../../cir/lna_buffer.spice

* corner from the kit's nmos threshold shift, since the header gives only vdd and temperature
.param process = {sw_vth0_sky130_fd_pr__nfet_01v8/0.015}
.param ybias = {process > 0.5 ? 1.11 : process < -0.5 ? 1.38 : 1.25}
.param iunit = {process > 0.5 ? 50u : process < -0.5 ? 135u : 90u}
.param twake = 20n
.csparam twake = {twake}

vsupply vdd 0 {vdd}

* core output
vy ystep 0 dc {ybias} ac 1 pwl(0 0 {twake} 0 {twake+1n} {ybias})
vtone ysource ystep dc 0 sin(0 10m 500meg)
ry ysource y 1k

* bias line
iunit 0 vbnb dc {iunit} pwl(0 0 {twake} 0 {twake+1n} {iunit})
xunit vbnb vbnb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xbuffer vdd 0 y out vbnb lna_buffer
ccouple out load 1n
rload load 0 50

.control
op
let buffer_idd_ma = -i(vsupply)*1e3
let out_v = v(out)
let sink_margin_v = @m.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let follower_margin_v = @m.xbuffer.xfollower.msky130_fd_pr__nfet_01v8[vds] - @m.xbuffer.xfollower.msky130_fd_pr__nfet_01v8[vdsat]
let divider_awake_ua = @m.xbuffer.xupper1.msky130_fd_pr__nfet_01v8[id]*1e6
print buffer_idd_ma out_v sink_margin_v follower_margin_v divider_awake_ua

ac lin 1 500meg 500meg
let buffer_gain_db = vdb(load) - vdb(y)
print buffer_gain_db

ac lin 1 900meg 900meg
let cin_ff = 1e15*imag((v(ysource) - v(y))/1k/v(y))/(2*pi*900meg)
print cin_ff

* sleep state
alter vy dc = 0
alter iunit dc = 0
op
let sleep_out_v = v(out)
let sleep_idd_ua = -i(vsupply)*1e6
let divider_sleep_ua = @m.xbuffer.xupper1.msky130_fd_pr__nfet_01v8[id]*1e6
print sleep_out_v sleep_idd_ua divider_sleep_ua

* wake from sleep
tran 10p 500n 0 10p
linearize v(load) v(out)
let load = v(load)
let outv = v(out)
let points = length(load)
let half = 1n/10p
let period = 2n/10p
let first = twake/10p

* difference the load voltage half a tone period apart. the tone doubles and the slow recovery of
* the 1 nF cancels, so the peak-to-peak of each period gives the tone amplitude.
let tone = load[half, points - 1] - load[0, points - 1 - half]
let cycles = floor((length(tone) - first)/period)
let amplitude = vector(cycles)
let k = 0
while k < cycles
  let segment = tone[first + k*period, first + (k + 1)*period - 1]
  let amplitude[k] = (vecmax(segment) - vecmin(segment))/4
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
print wake_settle_ns wake_step_v
.endc

.end
