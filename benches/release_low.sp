needlerx fail-safe settling when the driver releases the bus after a low bit
.include ip/atten.sp
.include ip/bias.sp
.include ip/preamp.sp
.include ip/comp.sp
.include ip/obuf.sp
.include ip/needlerx.sp
.include benches/cable.sp
.include benches/driver.sp
.param vcm=0 rate=1e7
.param tb={1/rate}
.include benches/release_pattern.inc

vcc vcc 0 pwl(0 0 2u {vdd})
xdrv data enable y z rs485_driver vcm={vcm}
xcable y z a b cat5e_4m
rterm a b 120
xdut a b ro vcc 0 needlerx
cload ro 0 15p

* settling runs from the release as seen at the pins
.tran 0.5n {tstop}
.meas tran ro_end_v find v(ro) at={tstop}
.meas tran ro_rise when v(ro)={vdd/2} rise=last
.meas tran failsafe_settle_ns param='(ro_rise - release - 20.8n)*1e9'
.end
