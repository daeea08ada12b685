preamplifier alone: fail-safe shift at its own input, at one input common mode, in both output states
.include ip/preamp.sp
.include ip/bias.sp
* cm runs along the input range, 0 at 1.45 v, 1 at vcc - 0.6 v
.param vdd=5.0 cm=0.5

vsup vs 0 {vdd}
xbias vs 0 nbias pbias 0 bias

vd dp 0 0
vcm c 0 {1.45 + cm*(vdd - 0.6 - 1.45)}
ep p c dp 0 0.5
en n c dp 0 -0.5
rp p xp 1.62k
rn n xn 1.62k
* co high: the channel's output high, its threshold at vit-
vco co 0 {vdd}
x1 xp xn op on nbias pbias vs 0 0 co preamp

.control
dc vd -0.03 0 0.0005
let od = v(op) - v(on)
meas dc x_high when od=0
alter vco dc=0
dc vd -0.03 0 0.0005
let od = v(op) - v(on)
meas dc x_low when od=0
let shift_mv = 0.5*(dc1.x_high + x_low)*1e3
let width_mv = (x_low - dc1.x_high)*1e3
let shift_high_mv = dc1.x_high*1e3
let shift_low_mv = x_low*1e3
print shift_mv width_mv shift_high_mv shift_low_mv
quit
.endc
.end
