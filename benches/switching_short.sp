needlerx pulse-width distortion on a short pattern through 4 m of cat5e, supply up from the operating point
.include ip/atten.sp
.include ip/bias.sp
.include ip/preamp.sp
.include ip/gain.sp
.include ip/comp.sp
.include ip/obuf.sp
.include ip/enable.sp
.include ip/needlerx.sp
.include benches/cable.sp
.include benches/driver.sp
.param vcm=0 rate=1e7 vod=0.29
.param tb={1/rate}
.include benches/short_pattern.inc

vcc vcc 0 {vdd}
xdrv data enable y z rs485_driver vcm={vcm} vod={vod}
xcable y z a b cat5e_4m
rterm a b 120
xdut a b ro ren vcc 0 needlerx
rren ren 0 1k
cload ro 0 15p

.options trtol=20
.tran 2n {tstop}

.control
run
wrdata switching.dat v(a)-v(b) v(ro) v(vcc)
quit
.endc
.end
