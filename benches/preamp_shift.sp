preamplifier alone: fail-safe shift at its own input, at one input common mode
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
x1 xp xn op on nbias pbias vs 0 0 preamp

.control
dc vd -0.03 0 0.0001
let od = v(op) - v(on)
meas dc x0 when od=0
let shift_mv = x0*1e3
print shift_mv
quit
.endc
.end
