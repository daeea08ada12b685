needlerx standby: supply current, ro leakage in high impedance, and the pins' current in standby
.include ip/atten.sp
.include ip/bias.sp
.include ip/preamp.sp
.include ip/gain.sp
.include ip/comp.sp
.include ip/obuf.sp
.include ip/enable.sp
.include ip/needlerx.sp

* each receiver has its own supply, so its current is read alone
.subckt rx A B RO RE_N vdd=5
vs VCCI 0 {vdd}
xdut A B RO RE_N VCCI 0 needlerx
cro RO 0 15p
.ends

* re_n from the host through 1 kohm, at vcc or at 3.3 v
vsup vcc 0 {vdd}
v33 h33 0 3.3
rv5 vcc ren5 1k
r33 h33 ren33 1k

* bus at 0 v, open, -7 v and +12 v common mode
vb0 bus0 0 0
vbm7 busm7 0 -7
vb12 bus12 0 12
ra1 bus0 a1 50
rb1 bus0 b1 50
ra3 busm7 a3 50
rb3 busm7 b3 50
ra4 bus12 a4 50
rb4 bus12 b4 50
ca2 a2 0 2p
cb2 b2 0 2p
x1 a1 b1 ro1 ren5 rx vdd={vdd}
x2 a2 b2 ro2 ren5 rx vdd={vdd}
x3 a3 b3 ro3 ren5 rx vdd={vdd}
x4 a4 b4 ro4 ren5 rx vdd={vdd}
x5 a1 b1 ro5 ren33 rx vdd={vdd}
x6 a2 b2 ro6 ren33 rx vdd={vdd}
x7 a3 b3 ro7 ren33 rx vdd={vdd}
x8 a4 b4 ro8 ren33 rx vdd={vdd}

* ro held at gnd and at vcc
vro2 ro2 0 0
vro6 ro6 vcc 0

* one pin at +12 v or -7 v, the other at 0 v, in standby; unpowered in benches/unpowered.sp
.include benches/pins.inc
x11 bus12 bus0 ren5 vcc pins
x12 bus0 bus12 ren5 vcc pins
x13 busm7 bus0 ren5 vcc pins
x14 bus0 busm7 ren5 vcc pins

* every figure is a dc current, so the deck solves the operating point, the state after any time
* in standby: a two-point sweep of an unconnected source, for .meas (doc/notes.md)
.options reltol=1e-3
vpoint point 0 0
.dc vpoint 0 1 1
.meas dc i1 find i(v.x1.vs) at=0
.meas dc i2 find i(v.x2.vs) at=0
.meas dc i3 find i(v.x3.vs) at=0
.meas dc i4 find i(v.x4.vs) at=0
.meas dc i5 find i(v.x5.vs) at=0
.meas dc i6 find i(v.x6.vs) at=0
.meas dc i7 find i(v.x7.vs) at=0
.meas dc i8 find i(v.x8.vs) at=0
.meas dc icc_standby_ua param='-1e6*min(min(min(i1, i2), min(i3, i4)), min(min(i5, i6), min(i7, i8)))'
.meas dc il0 find i(vro2) at=0
.meas dc il1 find i(vro6) at=0
.meas dc ro_leak_ua param='1e6*max(abs(il0), abs(il1))'
.meas dc ia12 find i(v.x11.vpa) at=0
.meas dc ib12 find i(v.x12.vpb) at=0
.meas dc iam7 find i(v.x13.vpa) at=0
.meas dc ibm7 find i(v.x14.vpb) at=0
.meas dc i_12v_standby_ma param='1000*max(ia12, ib12)'
.meas dc i_m7v_standby_ma param='1000*min(iam7, ibm7)'
.end
