needlerx bus common-mode steps with a steady differential input through the cable
.include ip/atten.sp
.include ip/bias.sp
.include ip/preamp.sp
.include ip/gain.sp
.include ip/comp.sp
.include ip/obuf.sp
.include ip/enable.sp
.include ip/needlerx.sp
.include benches/cable.sp
.param vid=-0.2 tstep=19n

* supply up from the operating point; the common mode steps -7 V to +12 V and back
vcc vcc 0 {vdd}
vid id 0 {vid}
vcm cm 0 pwl(0 -7 200n -7 {200n+tstep} 12 700n 12 {700n+tstep} -7)

* driver, 27 ohm a side: 1.45 x vid of drive gives vid at the terminated pins
by yi 0 v = v(cm) + 0.725*v(id)
bz zi 0 v = v(cm) - 0.725*v(id)
ry yi y 27
rz zi z 27
cy y 0 1p
cz z 0 1p
xcable y z a b cat5e_4m
rterm a b 120
xdut a b ro ren vcc 0 needlerx
rren ren 0 1k
cload ro 0 15p
bcmp cmp 0 v = v(xdut.gp) - v(xdut.gn)

.tran 0.5n 1.2u

.control
run
wrdata cm_step.dat v(vcc) v(id) v(ro) v(cmp)
quit
.endc
.end
