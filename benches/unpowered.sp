needlerx unpowered: the pins' current with VCC at 0 V
.include ip/atten.sp
.include ip/bias.sp
.include ip/preamp.sp
.include ip/gain.sp
.include ip/comp.sp
.include ip/obuf.sp
.include ip/enable.sp
.include ip/needlerx.sp

* apart from the standby receivers: solved with them, these pulled the whole operating point
* into gmin stepping (doc/notes.md)
vb0 bus0 0 0
vbm7 busm7 0 -7
vb12 bus12 0 12

* one pin at +12 v or -7 v, the other at 0 v
.include benches/pins.inc
vz vz 0 0
x15 bus12 bus0 0 vz pins
x16 bus0 bus12 0 vz pins
x17 busm7 bus0 0 vz pins
x18 bus0 busm7 0 vz pins

* vm is clamped by the followers' own drain junctions, which the models hold; the kit's well
* diodes placed beside them stop ngspice (doc/notes.md)

* dc currents: the operating point, read as in benches/standby.sp
.options reltol=1e-3
vpoint point 0 0
.dc vpoint 0 1 1
.meas dc za12 find i(v.x15.vpa) at=0
.meas dc zb12 find i(v.x16.vpb) at=0
.meas dc zam7 find i(v.x17.vpa) at=0
.meas dc zbm7 find i(v.x18.vpb) at=0
.meas dc i_12v_unpowered_ma param='1000*max(za12, zb12)'
.meas dc i_m7v_unpowered_ma param='1000*min(zam7, zbm7)'
.end
