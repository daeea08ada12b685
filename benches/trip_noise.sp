needlerx trip points with noise at the pins
.include ip/atten.sp
.include ip/bias.sp
.include ip/preamp.sp
.include ip/gain.sp
.include ip/comp.sp
.include ip/obuf.sp
.include ip/enable.sp
.include ip/needlerx.sp
.param vcm=0

* first pass: no noise, the trip ramp at 10 mV/us to find both trip points. second pass: the
* production test's 2 mV/us with noise over +-10 mV about each, after 2 us held at the span's start
.param pass=0 vit_f=-0.13 vit_r=-0.1 span=0.01 noise_from=1
* 1.2 mV rms at the bus through the preamplifier's pole (tau 1.7 to 2.3 ns at tt) takes 1.33 mV rms
* of 10 ns steps on a - b, since that pole passes 0.88 to 0.91 of their rms: 0.94 mV on each pin
.param sigma_pin=0.94m

vcc vcc 0 pwl(0 0 5u {vdd})

vfind find 0 pwl(0 0.2 10u 0.2 11u -0.02 30u -0.21 31u -0.35 32u -0.35 33u -0.21 52u -0.02 53u 0.2)
vspan spans 0 pwl(0 0.2 10u 0.2 11u {vit_f + span} 14u {vit_f + span} 24u {vit_f - span}
+ 25u -0.35 26u -0.35 27u {vit_r - span} 30u {vit_r - span} 40u {vit_r + span})
* noise on over 12 to 24 us and 28 to 40 us; off in the first pass, whose trrandom starts after its end
vgate gate 0 pwl(0 0 12u 0 12.001u 1 24u 1 24.001u 0 28u 0 28.001u 1 40u 1)
vna na 0 trrandom(2 10n {noise_from} {sigma_pin} 0)
vnb nb 0 trrandom(2 10n {noise_from} {sigma_pin} 0)
bdiff diff 0 v = {pass} * v(spans) + (1 - {pass}) * v(find)

bsa sa 0 v = {vcm} + v(diff)/2 + v(na)*v(gate)
bsb sb 0 v = {vcm} - v(diff)/2 + v(nb)*v(gate)
rsa sa a 50
rsb sb b 50
xdut a b ro ren vcc 0 needlerx
rren ren 0 1k
cload ro 0 15p
bpins pins 0 v = v(a) - v(b)

.control
save v(ro) v(vcc) v(pins) v(diff) v(gate)
tran 50n 53u
let half = v(vcc)[length(v(vcc)) - 1] / 2
meas tran vf find v(pins) when v(ro)=$&half fall=1 from=10u
meas tran vr find v(pins) when v(ro)=$&half rise=1 from=31u
let vit_falling_found_mv = vf * 1000
let vit_rising_found_mv = vr * 1000
print vit_falling_found_mv vit_rising_found_mv
alterparam vit_f = $&vf
alterparam vit_r = $&vr
alterparam pass = 1
alterparam noise_from = 12u
reset
tran 10n 40u
wrdata trip_noise.dat v(ro) v(vcc) v(pins) v(diff) v(gate)
quit
.endc
.end
