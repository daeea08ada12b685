comparator alone, loaded by the buffer: hysteresis, offset, delay and current
.include ip/comp.sp
.include ip/obuf.sp
.include ip/bias.sp
.param vdd=5.0
.param cmdrop=0.35
.param vcm={vdd-cmdrop}

vcc vcc 0 {vdd}
vbias vccb 0 {vdd}
vbuf vcco 0 {vdd}

xbias vccb 0 nbias pbias 0 bias

* differential ramp up and down from a known low state, then steps between -375 and +375 mv
* 0.5 mv/us, because regeneration near a trip point is slow and a faster ramp reads both trips late
vdiff vd 0 pwl(0 -50m 5u -50m 205u 50m 210u 50m 410u -50m 415u -375m
+ 420u -375m 420.002u 375m 420.3u 375m 420.302u -375m 420.6u -375m)
bop opsrc 0 v={vcm}+0.5*v(vd)
bon onsrc 0 v={vcm}-0.5*v(vd)
* gain stage output resistance
rop opsrc op 13.6k
ron onsrc on 13.6k
xdut op on co nbias pbias vcc 0 0 comp
xbuf co ro vcco 0 vcco obuf
cload ro 0 15p

.csparam vmid={0.5*vdd}

.control
save v(vd) v(co) i(vcc)
tran 2n 420.6u 0 100n
meas tran up_v find v(vd) when v(co)=$&vmid rise=1
meas tran down_v find v(vd) when v(co)=$&vmid fall=1
meas tran rise_s trig at=420.001u targ v(co) val=$&vmid rise=2
meas tran fall_s trig at=420.301u targ v(co) val=$&vmid fall=2
meas tran ihigh avg i(vcc) from=207u to=209u
meas tran ilow avg i(vcc) from=411u to=413u
let hyst = (up_v - down_v)*1e3
let trip_up = up_v*1e3
let trip_down = down_v*1e3
let offset = 0.5*(up_v + down_v)*1e3
let delay_rise = rise_s*1e9
let delay_fall = fall_s*1e9
let delay = max(rise_s, fall_s)*1e9
let idd = -1e6*min(ihigh, ilow)
echo "hyst_mv = $&hyst"
echo "trip_up_mv = $&trip_up"
echo "trip_down_mv = $&trip_down"
echo "offset_mv = $&offset"
echo "delay_ns = $&delay"
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "idd_ua = $&idd"

* common mode 0.25 v and 0.5 v below vcc; each pass has its own names, so a
* failed measure leaves its name undefined and the let after it voids the run
alterparam cmdrop = 0.25
reset
tran 2n 412u 0 100n
meas tran up_cm25_v find v(vd) when v(co)=$&vmid rise=1
meas tran down_cm25_v find v(vd) when v(co)=$&vmid fall=1
let hyst_cm25 = (up_cm25_v - down_cm25_v)*1e3
echo "hyst_cm25_mv = $&hyst_cm25"
alterparam cmdrop = 0.5
reset
tran 2n 412u 0 100n
meas tran up_cm50_v find v(vd) when v(co)=$&vmid rise=1
meas tran down_cm50_v find v(vd) when v(co)=$&vmid fall=1
let hyst_cm50 = (up_cm50_v - down_cm50_v)*1e3
echo "hyst_cm50_mv = $&hyst_cm50"
.endc
.end
