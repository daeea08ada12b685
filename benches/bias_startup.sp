needlerx reference start-up, the reference current watched through a copy of NBIAS
.include ip/atten.sp
.include ip/bias.sp
.include ip/preamp.sp
.include ip/gain.sp
.include ip/comp.sp
.include ip/obuf.sp
.include ip/enable.sp
.include ip/needlerx.sp

vcc vcc 0 pwl(0 0 10u {vdd})
ca a 0 2p
cb b 0 2p
xdut a b ro ren vcc 0 needlerx
rren ren 0 1k
cload ro 0 15p

* a copy of the nbias reference device, gate driven from a probe of the inner net
bgate gate 0 v = v(xdut.nbias)
vmon mon 0 2
xcopy mon gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9

.tran 10n 40u

.control
run
let iref = -i(vmon)
let final = iref[length(iref) - 1]
let err = abs(iref/final - 1)
meas tran t45 when v(vcc)=4.5 rise=1
meas tran t_last when err=0.05 cross=last
let t_settle_us = (t_last - t45)*1e6
let iref_ua = final*1e6
echo "iref_ua = $&iref_ua"
echo "t_settle_us = $&t_settle_us"
quit
.endc
.end
