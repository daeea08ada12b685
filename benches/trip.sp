needlerx trip points, the production test
.include ip/atten.sp
.include ip/bias.sp
.include ip/preamp.sp
.include ip/gain.sp
.include ip/comp.sp
.include ip/obuf.sp
.include ip/enable.sp
.include ip/needlerx.sp
.param vcm=0

* supply ramps first so the reference starts as at power-up
vcc vcc 0 pwl(0 0 5u {vdd})

* differential ramp: from above VIT+ down past VIT-, then back up, slow (2 mV/us) across -210 to
* -20 mV, which holds the whole window where both trip points must lie; a trip point outside it
* leaves its measure empty and fails the run
vdiff diff 0 pwl(0 0.2 10u 0.2 12u -0.02 107u -0.21 110u -0.35 113u -0.21 208u -0.02 210u 0.2)
bsa sa 0 v = {vcm} + v(diff)/2
bsb sb 0 v = {vcm} - v(diff)/2
rsa sa a 50
rsb sb b 50
xdut a b ro ren vcc 0 needlerx
rren ren 0 1k
cload ro 0 15p
bpins pins 0 v = v(a) - v(b)

* no figure here needs the configuration's reltol of 1e-4 (doc/notes.md)
.options reltol=1e-3
.tran 200n 210u
.meas tran vit_falling_v find v(pins) when v(ro)={vdd/2} fall=1 from=10u
.meas tran vit_rising_v find v(pins) when v(ro)={vdd/2} rise=1 from=110u
.meas tran vit_falling_mv param='vit_falling_v*1000'
.meas tran vit_rising_mv param='vit_rising_v*1000'
.meas tran hysteresis_mv param='vit_rising_mv - vit_falling_mv'

.control
run
wrdata trip.dat v(ro) v(vcc) v(diff)
quit
.endc
.end
