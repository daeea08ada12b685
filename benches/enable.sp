needlerx enable and disable times, and the standby filter
.include ip/atten.sp
.include ip/bias.sp
.include ip/preamp.sp
.include ip/gain.sp
.include ip/comp.sp
.include ip/obuf.sp
.include ip/enable.sp
.include ip/needlerx.sp

vcc vcc 0 {vdd}

* from the operating point, re_n with 5 ns edges: a 60 ns high pulse, then held high into standby
vre re 0 pwl(0 0 0.5u 0 0.505u {vdd} 0.56u {vdd} 0.565u 0 1.5u 0 1.505u {vdd})
rre re ren 50

* bus open, ro high, 1 kohm to gnd
ca1 a1 0 2p
cb1 b1 0 2p
xhi a1 b1 rohi ren vcc 0 needlerx
chi rohi 0 15p
rhi rohi 0 1k

* bus held low, ro low, 1 kohm to vcc
va2 sa2 0 -0.75
vb2 sb2 0 0.75
ra2 sa2 a2 50
rb2 sb2 b2 50
xlo a2 b2 rolo ren vcc 0 needlerx
clo rolo 0 15p
rlo rolo vcc 1k

.tran 5n 2u
* edges from re_n at half swing; disable ends 0.5 v from the driven level, enable at vcc/2
.meas tran re_rise when v(re)={vdd/2} rise=1 from=0.3u
.meas tran re_fall when v(re)={vdd/2} fall=1 from=0.3u
.meas tran hz_h when v(rohi)={vdd - 0.5} fall=1 from=0.3u
.meas tran hz_l when v(rolo)=0.5 rise=1 from=0.3u
.meas tran zh when v(rohi)={vdd/2} rise=1 from=0.565u
.meas tran zl when v(rolo)={vdd/2} fall=1 from=0.565u
.meas tran tphz_ns param='(hz_h - re_rise)*1e9'
.meas tran tplz_ns param='(hz_l - re_rise)*1e9'
.meas tran tpzh_ns param='(zh - re_fall)*1e9'
.meas tran tpzl_ns param='(zl - re_fall)*1e9'

* standby after the long high; a 60 ns pulse must leave sb low
.meas tran sb_short max v(xhi.sb) from=0.5u to=1.4u
.meas tran short_pulse_standby param='sb_short > vdd/2 ? 1 : 0'
.meas tran sb_on when v(xhi.sb)={vdd/2} rise=1 from=1.5u
.meas tran t_standby_ns param='(sb_on - 1.5025u)*1e9'
.end
