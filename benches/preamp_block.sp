preamplifier alone, loaded by the gain stage: shift against common mode, gain and delay
.include ip/preamp.sp
.include ip/bias.sp
.param vdd=5.0 vstep=0.15

vsup vs 0 {vdd}
vbias vs vb 0
xbias vb 0 nbias pbias 0 bias

* three common modes, one differential drive through 1.62 kohm each side
vd dp 0 dc 0 pwl(0 {-vstep} 100n {-vstep} 101n {vstep} 300n {vstep} 301n {-vstep})
vcm1 c1 0 1.45
vcm2 c2 0 2.5
vcm3 c3 0 {vdd-0.6}
ep1 p1 c1 dp 0 0.5
en1 n1 c1 dp 0 -0.5
ep2 p2 c2 dp 0 0.5
en2 n2 c2 dp 0 -0.5
ep3 p3 c3 dp 0 0.5
en3 n3 c3 dp 0 -0.5
rp1 p1 xp1 1.62k
rn1 n1 xn1 1.62k
rp2 p2 xp2 1.62k
rn2 n2 xn2 1.62k
rp3 p3 xp3 1.62k
rn3 n3 xn3 1.62k
vdd1 vs v1 0
vdd2 vs v2 0
vdd3 vs v3 0
x1 xp1 xn1 op1 on1 nbias pbias v1 0 0 v1 preamp
x2 xp2 xn2 op2 on2 nbias pbias v2 0 0 v2 preamp
x3 xp3 xn3 op3 on3 nbias pbias v3 0 0 v3 preamp

* each output pair loaded by its gain stage, comparator and buffer
.include ip/gain.sp
.include ip/comp.sp
.include ip/obuf.sp
xg1 op1 on1 gp1 gn1 nbias vs 0 gain
xg2 op2 on2 gp2 gn2 nbias vs 0 gain
xg3 op3 on3 gp3 gn3 nbias vs 0 gain
xc1 gp1 gn1 co1 nbias pbias vs 0 0 comp
xc2 gp2 gn2 co2 nbias pbias vs 0 0 comp
xc3 gp3 gn3 co3 nbias pbias vs 0 0 comp
xo1 co1 ro1 vs 0 vs obuf
xo2 co2 ro2 vs 0 vs obuf
xo3 co3 ro3 vs 0 vs obuf
cl1 ro1 0 15p
cl2 ro2 0 15p
cl3 ro3 0 15p

.control
dc vd -0.04 0.02 0.0005
let od1 = v(op1) - v(on1)
let od2 = v(op2) - v(on2)
let od3 = v(op3) - v(on3)
meas dc x1 when od1=0
meas dc x2 when od2=0
meas dc x3 when od3=0
let g2 = deriv(od2)
meas dc gain find g2 when od2=0
let cm2 = (v(op2) + v(on2))/2
meas dc cmout find cm2 when od2=0
meas dc vsupply find v(vs) at=0
let shift_mv_1v45 = x1*1e3
let shift_mv_2v5 = x2*1e3
let shift_mv_top = x3*1e3
let op_cm_v = cmout
let op_cm_below_vcc_v = vsupply - cmout
print shift_mv_1v45 shift_mv_2v5 shift_mv_top gain op_cm_v op_cm_below_vcc_v

* step of +-vstep at 2.5 v, delay to the differential output crossing zero
tran 0.1n 500n
let od = v(op2) - v(on2)
meas tran tin_rise when v(dp)=0 rise=1
meas tran tin_fall when v(dp)=0 fall=1
meas tran tout_rise when od=0 rise=1 td=100n
meas tran tout_fall when od=0 fall=1 td=300n
meas tran idd find i(vdd2) at=90n
let delay_rise_ns = (tout_rise - tin_rise)*1e9
let delay_fall_ns = (tout_fall - tin_fall)*1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let idd_ua = idd*1e6
print delay_rise_ns delay_fall_ns delay_ns idd_ua
.endc
.end
