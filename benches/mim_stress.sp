largest voltage across the divider's mims: powered, with vcc at 0 V and in standby, the bus at -7 V and +12 V, and through a 5 ns common-mode step
.include ip/atten.sp
.include ip/preamp.sp
.param vdd=5.0

* preamp bias as the bias block hands it over, 10 ua each side
vccp vccp 0 {vdd}
xmpb pbias pbias vccp vccp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21
ipb pbias 0 10u
xmnb nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
inb vccp nbias 10u

vcc vcc 0 {vdd}
vz vz 0 0

* bus, moved once the operating point is found, 0.1 us ramps and 0.2 us holds: a at -7 V and
* +12 V with b at 0 V, b likewise, then both at -7 V and at +12 V
vpa pa 0 pwl(0 0 0.1u 0 0.2u -7 0.4u -7 0.5u 12 0.7u 12 0.8u 0 1.3u 0 1.4u -7 1.6u -7 1.7u 12 1.9u 12)
vpb pb 0 pwl(0 0 0.7u 0 0.8u -7 1.0u -7 1.1u 12 1.3u 12 1.4u -7 1.6u -7 1.7u 12 1.9u 12)

* common mode -7 V to +12 V and back in 5 ns, with +200 mV and then -200 mV across the pins
vcm cm 0 pwl(0 0 0.1u 0 0.2u -7 0.5u -7 0.505u 12 0.8u 12 0.805u -7 1.2u -7 1.205u 12 1.5u 12 1.505u -7 1.9u -7)
vid id 0 pwl(0 0.2 0.9u 0.2 1.0u -0.2 1.9u -0.2)
bdp dp 0 v = v(cm) + 0.5 * v(id)
bdn dn 0 v = v(cm) - 0.5 * v(id)

* one divider a supply mode, 27 ohm a pin, xp and xn loaded by the preamplifier
* powered
rap pa ap 27
rbp pb bp 27
xp ap bp pp np vcc 0 0 atten
xqp pp np opp onp nbias pbias vccp 0 0 vccp preamp
cop opp 0 100f
cnp onp 0 100f

* vcc at 0 v
rau pa au 27
rbu pb bu 27
xu au bu pu nu vz 0 0 atten
xqu pu nu opu onu 0 0 vz 0 0 vz preamp
cou opu 0 100f
cnu onu 0 100f

* standby: sb at vcc, and nbias at gnd and pbias at vcc as the bias holds them
ras pa as 27
rbs pb bs 27
xs as bs ps ns vcc 0 vcc atten
xqs ps ns ops ons 0 vcc vcc 0 vcc vcc preamp
cos ops 0 100f
cns ons 0 100f

* powered, the common-mode step
rac dp ac 27
rbc dn bc 27
xc ac bc pc nc vcc 0 0 atten
xqc pc nc opc onc nbias pbias vccp 0 0 vccp preamp
coc opc 0 100f
cnc onc 0 100f

* no figure here needs the configuration's reltol of 1e-4 (doc/notes.md)
.options reltol=1e-3
.tran 10n 1.9u

.control
run
* largest |v| over the record across each leg's mims, read at the taps they sit on: pin to a2, a2 to a4,
* a4 to xp, and b's likewise on b2 and b4
let mp = vecmax(abs(v(ap) - v(xp.a2)))
let mp = max(mp, vecmax(abs(v(xp.a2) - v(xp.a4))))
let mp = max(mp, vecmax(abs(v(xp.a4) - v(pp))))
let mp = max(mp, vecmax(abs(v(bp) - v(xp.b2))))
let mp = max(mp, vecmax(abs(v(xp.b2) - v(xp.b4))))
let mp = max(mp, vecmax(abs(v(xp.b4) - v(np))))
echo "mim_powered_v = $&mp"
let mu = vecmax(abs(v(au) - v(xu.a2)))
let mu = max(mu, vecmax(abs(v(xu.a2) - v(xu.a4))))
let mu = max(mu, vecmax(abs(v(xu.a4) - v(pu))))
let mu = max(mu, vecmax(abs(v(bu) - v(xu.b2))))
let mu = max(mu, vecmax(abs(v(xu.b2) - v(xu.b4))))
let mu = max(mu, vecmax(abs(v(xu.b4) - v(nu))))
echo "mim_unpowered_v = $&mu"
let ms = vecmax(abs(v(as) - v(xs.a2)))
let ms = max(ms, vecmax(abs(v(xs.a2) - v(xs.a4))))
let ms = max(ms, vecmax(abs(v(xs.a4) - v(ps))))
let ms = max(ms, vecmax(abs(v(bs) - v(xs.b2))))
let ms = max(ms, vecmax(abs(v(xs.b2) - v(xs.b4))))
let ms = max(ms, vecmax(abs(v(xs.b4) - v(ns))))
echo "mim_standby_v = $&ms"
let mc = vecmax(abs(v(ac) - v(xc.a2)))
let mc = max(mc, vecmax(abs(v(xc.a2) - v(xc.a4))))
let mc = max(mc, vecmax(abs(v(xc.a4) - v(pc))))
let mc = max(mc, vecmax(abs(v(bc) - v(xc.b2))))
let mc = max(mc, vecmax(abs(v(xc.b2) - v(xc.b4))))
let mc = max(mc, vecmax(abs(v(xc.b4) - v(nc))))
echo "mim_cm_step_v = $&mc"
let mim = max(max(mp, mu), max(ms, mc))
echo "mim_max_v = $&mim"
quit
.endc
.end
