needlerx supply current and bus pin current against common mode, 10 Mbps alternating into 15 pF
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

* the fixture of benches/bus.inc with an ammeter in each pin
vcc vcc 0 {vdd}
xdrv data enable y z rs485_driver vcm={vcm}
xcable y z a b cat5e_4m
rterm a b 120
vpa a pa 0
vpb b pb 0
xdut pa pb ro ren vcc 0 needlerx
rren ren 0 1k
cload ro 0 15p

* pin current is positive into the pins, as in the iin bench; what leaves the pins
* comes from VCC through the mid-supply follower, so it is taken off icc for the own current
.tran 0.2n {tstop}
.meas tran icc_a avg i(vcc) from={icc_from} to={icc_to}
.meas tran ipa_a avg i(vpa) from={icc_from} to={icc_to}
.meas tran ipb_a avg i(vpb) from={icc_from} to={icc_to}
.meas tran icc_ma param='-1000*icc_a'
.meas tran ipins_ma param='1000*(ipa_a + ipb_a)'
.meas tran icc_own_ma param='icc_ma + min(ipins_ma, 0)'
.end
