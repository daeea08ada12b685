needlerx bus input current, one pin driven and the other grounded
.include ip/atten.sp
.include ip/bias.sp
.include ip/preamp.sp
.include ip/gain.sp
.include ip/comp.sp
.include ip/obuf.sp
.include ip/enable.sp
.include ip/needlerx.sp

vcc vcc 0 pwl(0 0 5u {vdd})

* current into the pin is positive
va1 a1 0 12
vb1 b1 0 0
xdut1 a1 b1 ro1 ren vcc 0 needlerx
rren ren 0 1k
vb2 b2 0 12
va2 a2 0 0
xdut2 a2 b2 ro2 ren vcc 0 needlerx
va3 a3 0 -7
vb3 b3 0 0
xdut3 a3 b3 ro3 ren vcc 0 needlerx
vb4 b4 0 -7
va4 a4 0 0
xdut4 a4 b4 ro4 ren vcc 0 needlerx
cl1 ro1 0 15p
cl2 ro2 0 15p
cl3 ro3 0 15p
cl4 ro4 0 15p

* no figure here needs the configuration's reltol of 1e-4 (doc/notes.md)
.options reltol=1e-3
.tran 400n 20u
.meas tran ia_12v find i(va1) at=20u
.meas tran ib_12v find i(vb2) at=20u
.meas tran ia_m7v find i(va3) at=20u
.meas tran ib_m7v find i(vb4) at=20u
.meas tran i_12v_ma param='-1000*min(ia_12v, ib_12v)'
.meas tran i_m7v_ma param='-1000*max(ia_m7v, ib_m7v)'
.end
