needlerx re_n thresholds on slow ramps, up from a running channel and down from standby
.include ip/atten.sp
.include ip/bias.sp
.include ip/preamp.sp
.include ip/gain.sp
.include ip/comp.sp
.include ip/obuf.sp
.include ip/enable.sp
.include ip/needlerx.sp

vcc vcc 0 pwl(0 0 2u {vdd})

* 0.2 v/us, up from 0.4 v to 2.4 v and back
vre re 0 pwl(0 0 3u 0 3.1u 0.4 13.1u 2.4 15u 2.4 25u 0.4 25.1u 0)
rre re ren 1k
ca a 0 2p
cb b 0 2p
xdut a b ro ren vcc 0 needlerx
cload ro 0 15p

.tran 20n 26u
* the input stage's decision, read at dis
.meas tran vih_v find v(ren) when v(xdut.xenable.dis)={vdd/2} rise=1 from=3u
.meas tran vil_v find v(ren) when v(xdut.xenable.dis)={vdd/2} fall=1 from=15u
.meas tran ren_hysteresis_mv param='(vih_v - vil_v)*1000'
.end
