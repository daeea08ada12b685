bias alone: reference current, start-up leg and settling on a supply ramp
.include ip/bias.sp
.param vdd=5.0 ramp=10u

vsup vs 0 pwl(0 0 {ramp} {vdd})
vcc vs vcc 0
xdut vcc 0 nbias pbias 0 bias

* mirror copies as a consumer takes them
vmn vs dn 0
xmn dn nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
vmp dp 0 0
xmp dp pbias vs vs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21

* nine more consumer gates on each leg
xln 0 nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=36 l=2 ad=18 as=18 pd=73 ps=73
xlp vs pbias vs vs sky130_fd_pr__pfet_g5v0d10v5 w=90 l=2 ad=45 as=45 pd=181 ps=181
cwn nbias 0 100f
cwp pbias vs 100f

.control
save i(vmn) i(vmp) i(vcc) v(vs) v(xdut.st)
tran 10n 20u
meas tran vfinal find v(vs) at=19.9u
meas tran inend find i(vmn) at=19.9u
meas tran ipend find i(vmp) at=19.9u
meas tran iccend find i(vcc) at=19.9u
meas tran stend find v(xdut.st) at=19.9u
let err = abs(i(vmn)/inend - 1)
meas tran tlast when err=0.05 cross=last
let iref_ua = inend*1e6
let iref_pbias_ua = ipend*1e6
let itotal_ua = iccend*1e6
let t_settle_us = (tlast - 10u*4.5/vfinal)*1e6
let st_v = stend
print iref_ua iref_pbias_ua st_v itotal_ua t_settle_us

* fast and slow ramps must land on the same state
alterparam ramp=100n
reset
tran 2n 5u
meas tran infast find i(vmn) at=4.9u
let iref_fast_ua = infast*1e6
print iref_fast_ua
alterparam ramp=1m
reset
tran 1u 1.1m
meas tran inslow find i(vmn) at=1.09m
let iref_slow_ua = inslow*1e6
print iref_slow_ua
.endc
.end
