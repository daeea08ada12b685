needlerx power-up on the 10 us ramp with the bus open and driven high, re_n low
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
.param vcm=0 vod=2.185

vcc vcc 0 pwl(0 0 10u {vdd})
rre ren 0 1k

* bus open: ro into 1 kohm to gnd and to vcc
ca1 a1 0 2p
cb1 b1 0 2p
xopd a1 b1 roopd ren vcc 0 needlerx
copd roopd 0 15p
ropd roopd 0 1k
ca2 a2 0 2p
cb2 b2 0 2p
xopu a2 b2 roopu ren vcc 0 needlerx
copu roopu 0 15p
ropu roopu vcc 1k

* bus driven high through the cable, two receivers on it
vdata data 0 1
ven enable 0 1
xdrv data enable y z rs485_driver vcm={vcm} vod={vod}
xcable y z a3 b3 cat5e_4m
rterm a3 b3 120
xhid a3 b3 rohid ren vcc 0 needlerx
chid rohid 0 15p
rhid rohid 0 1k
xhiu a3 b3 rohiu ren vcc 0 needlerx
chiu rohiu 0 15p
rhiu rohiu vcc 1k

.options trtol=20
.tran 20n 14u

.control
run
wrdata powerup.dat v(vcc) v(roopd) v(roopu) v(rohid) v(rohiu)
quit
.endc
.end
