enable block alone: re_n thresholds on slow ramps, up while running and down from standby
.include ip/enable.sp
.param vdd=5.0

vcc vcc 0 pwl(0 0 2u {vdd})

* bias stand-ins: the interface's reference devices at the 10 ua that the bias hands over
inb vcc nbias pwl(0 0 2u 10u)
xmn nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=0.82 as=0.82 pd=4.41 ps=4.41
ipb pbias 0 pwl(0 0 2u 10u)
xmp pbias pbias vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.05 as=2.05 pd=10.82 ps=10.82

* sb: standby gates of every block and its 60 ff strap; oe: the buffer's enable gates
csb sb 0 150f
coe oe 0 100f

* 0.2 v/us, up from 0.4 v to 2.4 v and back, through 1 kohm as in the channel's bench
vre re 0 pwl(0 0 3u 0 3.1u 0.4 13.1u 2.4 15u 2.4 25u 0.4 25.1u 0)
rre re ren 1k
xdut ren sb oe nbias pbias vcc 0 enable

.tran 20n 26u
* the input stage's decision, read at dis
.meas tran vih_v find v(ren) when v(xdut.dis)={vdd/2} rise=1 from=3u
.meas tran vil_v find v(ren) when v(xdut.dis)={vdd/2} fall=1 from=15u
.meas tran ren_hysteresis_mv param='(vih_v - vil_v)*1000'
.end
