.subckt atten A B XP XN VCC GND SB

* dividers from one 5.4 kohm strip, r1 six pairs in series, r2 two sextets in series,
* so k = 1/10 by count and each of r1 and r2 holds 6540 um2 of poly
xr1a00 A a1 GND sky130_fd_pr__res_high_po w=5.73 l=94 ; 5.73 x 94, 545 um2, under 1.6 v a strip at the bus limits
xr1a01 A a1 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1a10 a1 a2 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1a11 a1 a2 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1a20 a2 a3 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1a21 a2 a3 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1a30 a3 a4 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1a31 a3 a4 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1a40 a4 a5 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1a41 a4 a5 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1a50 a5 XP GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1a51 a5 XP GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2a00 XP am GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2a01 XP am GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2a02 XP am GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2a03 XP am GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2a04 XP am GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2a05 XP am GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2a10 am vm GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2a11 am vm GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2a12 am vm GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2a13 am vm GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2a14 am vm GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2a15 am vm GND sky130_fd_pr__res_high_po w=5.73 l=94

xr1b00 B b1 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1b01 B b1 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1b10 b1 b2 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1b11 b1 b2 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1b20 b2 b3 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1b21 b2 b3 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1b30 b3 b4 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1b31 b3 b4 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1b40 b4 b5 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1b41 b4 b5 GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1b50 b5 XN GND sky130_fd_pr__res_high_po w=5.73 l=94
xr1b51 b5 XN GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2b00 XN bm GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2b01 XN bm GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2b02 XN bm GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2b03 XN bm GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2b04 XN bm GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2b05 XN bm GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2b10 bm vm GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2b11 bm vm GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2b12 bm vm GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2b13 bm vm GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2b14 bm vm GND sky130_fd_pr__res_high_po w=5.73 l=94
xr2b15 bm vm GND sky130_fd_pr__res_high_po w=5.73 l=94

* mims drawn 2 % over the charge rule below: the strips' edge capacitance, which neither the
* res_high_po model nor the extraction holds, would otherwise pull the fast gain under k
* compensation: three mims in series across each r1, each across two of its six sections, so none
* holds more than a third of the pin-to-xp voltage, 3.6 v at the bus limits in standby. graded by the
* charge each tap passes on: just after a fast step a2, a4 and xp sit at k's fractions 0.7, 0.4 and
* 0.1 of the pin and each mim at 0.3, so c3 = q(xp) / 0.3, c2 = c3 + q(a4) / 0.3 and
* c1 = c2 + q(a2) / 0.3, each untapped node's charge taken half and half from its neighbours;
* top plate first, each leg's three drawn alike in one column
xc1a a2 A sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2.0 pf, q(a2) 0.21 pc a volt at the pin
xc1b a4 a2 sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2 ; 1.29 pf, q(a4) 0.12 pc a volt
xc1c a4 XP sky130_fd_pr__cap_mim_m3_1 w=20.8 l=20.8 ; 0.88 pf, q(xp) 0.25 pc a volt, 1.95 pf of preamp 2 to 5 ns on
xc2a b2 B sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc2b b4 b2 sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2
xc2c b4 XN sky130_fd_pr__cap_mim_m3_1 w=20.8 l=20.8

* class ab bias, copies at a quarter of the follower; wide devices in 10 um fingers as drawn
xmsl LT SB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82 ; ladder cut in standby
xrt0 LT t1 GND sky130_fd_pr__res_high_po w=0.69 l=136 ; 64 kohm strip, 4 over 7 puts vm near 0.6 vcc
xrt1 t1 t2 GND sky130_fd_pr__res_high_po w=0.69 l=136
xrt2 t2 t3 GND sky130_fd_pr__res_high_po w=0.69 l=136
xrt3 t3 gn GND sky130_fd_pr__res_high_po w=0.69 l=136
xmn2 gn gn vr vr sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=10 mult=10 ad=2.05 as=2.05 pd=10.41 ps=10.41 ; 100 um, isolated p-well, body at source as in mn1
xmp2 gp gp vr vr sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=20 mult=20 ad=2.05 as=2.05 pd=10.41 ps=10.41 ; 200 um, own n-well at source as in mp1
xrb0 gp u1 GND sky130_fd_pr__res_high_po w=0.69 l=136
xrb1 u1 u2 GND sky130_fd_pr__res_high_po w=0.69 l=136
xrb2 u2 u3 GND sky130_fd_pr__res_high_po w=0.69 l=136
xrb3 u3 u4 GND sky130_fd_pr__res_high_po w=0.69 l=136
xrb4 u4 u5 GND sky130_fd_pr__res_high_po w=0.69 l=136
xrb5 u5 u6 GND sky130_fd_pr__res_high_po w=0.69 l=136
xrb6 u6 GND GND sky130_fd_pr__res_high_po w=0.69 l=136

* push-pull follower, each in its own well with a guard ring
xmn1 VCC gn vm vm sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=40 mult=40 ad=2.05 as=2.05 pd=10.41 ps=10.41 ; 400 um, 1.4 mA out of vm within 0.3 v
xmp1 GND gp vm vm sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=80 mult=80 ad=2.05 as=2.05 pd=10.41 ps=10.41 ; 800 um, 1.4 mA into vm within 0.3 v

* gate caps: the follower's cgs carries a fast vm step onto gn and gp, and these hold them, so the
* follower pulls vm back hard through a common-mode step on the bus
xmcn GND gn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 m=4 mult=4 ad=2.05 as=2.05 pd=10.41 ps=10.41 ; 160 um2, about 0.5 pf
xmcp GND gp GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 m=4 mult=4 ad=2.05 as=2.05 pd=10.41 ps=10.41

* standby: follower off and vm on gnd, so no well forward-biases at any bus voltage
xmsg gn SB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.17 as=0.17 pd=1.66 ps=1.66
xmsv vm SB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=4 mult=4 ad=2.05 as=2.05 pd=10.41 ps=10.41 ; 40 um, tens of ohms, 1.6 mA with both pins at 12 v
.ends
