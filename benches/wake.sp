needlerx enable from standby, with the bus open and driven low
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

vcc vcc 0 {vdd}

* re_n high in the operating point, so the channel starts in standby as after any time there;
* it falls at 0.2 us
vre re 0 pwl(0 {vdd} 0.2u {vdd} 0.205u 0)
rre re ren 50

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

* bus driven low through the cable, ro into 1 kohm to vcc
vdata data 0 0
ven enable 0 1
xdrv data enable y z rs485_driver vcm={vcm} vod={vod}
xcable y z a3 b3 cat5e_4m
rterm a3 b3 120
xlo a3 b3 rolo ren vcc 0 needlerx
clo rolo 0 15p
rlo rolo vcc 1k

.options trtol=20
.tran 3n 3.2u
.meas tran re_fall when v(re)={vdd/2} fall=1
.meas tran up when v(roopd)={vdd/2} rise=1 from=0.2u
.meas tran down when v(rolo)={vdd/2} fall=1 from=0.2u
.meas tran t_enable_us param='(max(up, down) - re_fall)*1e6'

.control
run
wrdata wake.dat v(vcc) v(roopd) v(roopu) v(rolo)
quit
.endc
.end
