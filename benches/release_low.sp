needlerx fail-safe settling when the driver releases the bus after a low bit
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
.include benches/release_pattern.inc

.include benches/bus.inc

* settling runs from the release as seen at the pins
.tran 0.5n {tstop}
* read 1 ns short of the end, since the last time point can fall a rounding short of tstop
.meas tran ro_end_v find v(ro) at={tstop-1n}
.meas tran ro_rise when v(ro)={vdd/2} rise=last
.meas tran failsafe_settle_ns param='(ro_rise - release - cable_delay)*1e9'
.end
