ibawave reference and bias start-up from the zero-current state
.include ../cir/ibawave.spice

vdd vdd 0 {vdd}
ven enable 0 pwl(0 0 10n 0 11n {vdd})
ren enable en 50
vlow range 0 0
rlow range low_gain 50
xdut rfin rfout en low_gain vdd 0 ibawave

rsrc p1 0 50
cin p1 rfin 100p
cout rfout load 1n
rload load 0 50

* the reference and its mirror start with no current
.ic v(xdut.iref)=0 v(xdut.vbp1)={vdd} v(xdut.vbp2)={vdd} v(xdut.vbp3)={vdd}

.control
save @m.xdut.xbias.xmnr.msky130_fd_pr__nfet_01v8[id] v(en) v(xdut.pre)
tran 0.1n 400n 0 0.1n
let iref = @m.xdut.xbias.xmnr.msky130_fd_pr__nfet_01v8[id]
meas tran iref_final avg iref from=350n to=400n
meas tran ten when v(en)=0.9 rise=1
let outside = abs(iref - iref_final) gt 0.01 * abs(iref_final)
let late = outside * time
let ref_start = (vecmax(late) - ten) * 1e9
* a reference that never leaves zero reports the whole record, not a time near zero
if abs(iref_final) lt 1e-6
  let ref_start = (400n - ten) * 1e9
end

* iref is kicked when the pre boosts switch off, so ref_start_ns times that kick. the reference's
* own settling is the same measure taken over the pulse up to 3 ns before its fall, where the kick
* begins, and a reference still outside there reports the whole record
meas tran pre_fall when v(xdut.pre)=0.9 fall=last
let pulse = time lt (pre_fall - 3n)
let ref_settle = (vecmax(outside * pulse * time) - ten) * 1e9
if ref_settle lt 0
  let ref_settle = 0
end
if vecmax(outside * pulse * time) ge pre_fall - 4n
  let ref_settle = (400n - ten) * 1e9
end
if abs(iref_final) lt 1e-6
  let ref_settle = (400n - ten) * 1e9
end

let iref_ua = abs(iref_final) * 1e6
echo "ref_start_ns = $&ref_start"
echo "ref_settle_ns = $&ref_settle"
echo "iref_ua = $&iref_ua"
.endc
.end
