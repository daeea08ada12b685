needlerx link: PRBS7 at 10 Mbps through 4 m of cat5e, two stop bits, then the idle bus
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
.include benches/link_pattern.inc

.include benches/bus.inc

* no figure here needs the configuration's reltol of 1e-4 (doc/notes.md)
.options reltol=1e-3 trtol=20
.tran 2n {tstop}

.control
run
wrdata link.dat v(ro) v(vcc)
quit
.endc
.end
