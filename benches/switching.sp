needlerx propagation delay, skew and supply current through 4 m of cat5e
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
.param vcm=0 rate=1e7
.param tb={1/rate}
.include benches/switching_pattern.inc

.include benches/bus.inc

.options trtol=20
.tran 2n {tstop}
.meas tran icc_a avg i(vcc) from={icc_from} to={icc_to}
.meas tran icc_ma param='-1000*icc_a'

.control
run
wrdata switching.dat v(a)-v(b) v(ro) v(vcc)
quit
.endc
.end
