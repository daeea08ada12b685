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

* compensation: three mims in series across each r1, each across two of its six sections, so none
* holds more than a third of the pin-to-xp voltage, 3.6 v at the bus limits in standby. graded by the
* charge each tap passes on: just after a fast step a2, a4 and xp sit at k's fractions 0.7, 0.4 and
* 0.1 of the pin and each mim at 0.3, so c3 = q(xp) / 0.3, c2 = c3 + q(a4) / 0.3 and
* c1 = c2 + q(a2) / 0.3, each untapped node's charge taken half and half from its neighbours
xc1a c1 A sky130_fd_pr__cap_mim_m3_1 w=30.9 l=30.9 ; 1.93 pf, q(a2) 0.21 pc a volt at the pin
xc1b c2 c1 sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7 ; 1.24 pf, q(a4) 0.12 pc a volt
xc1c c2 XP sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4 ; 0.85 pf, q(xp) 0.25 pc a volt, 1.95 pf of preamp 2 to 5 ns on
xc2a d1 B sky130_fd_pr__cap_mim_m3_1 w=30.9 l=30.9
xc2b d2 d1 sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xc2c d2 XN sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4
* top plate first; the plates reach their taps by metal straps, named so a bench reads each mim
rsc1 c1 a2 1
rsc2 c2 a4 1
rsd1 d1 b2 1
rsd2 d2 b4 1

* class ab bias, copies at a quarter of the follower
xmsl LT SB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ladder cut in standby
xrt0 LT t1 GND sky130_fd_pr__res_high_po w=0.69 l=136 ; 64 kohm strip, 4 over 7 puts vm near 0.6 vcc
xrt1 t1 t2 GND sky130_fd_pr__res_high_po w=0.69 l=136
xrt2 t2 t3 GND sky130_fd_pr__res_high_po w=0.69 l=136
xrt3 t3 gn GND sky130_fd_pr__res_high_po w=0.69 l=136
xmn2 gn gn vr vr sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=50 as=50 pd=201 ps=201 ; isolated p-well, body at source as in mn1
xmp2 gp gp vr vr sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 ad=100 as=100 pd=401 ps=401 ; own n-well at source as in mp1
xrb0 gp u1 GND sky130_fd_pr__res_high_po w=0.69 l=136
xrb1 u1 u2 GND sky130_fd_pr__res_high_po w=0.69 l=136
xrb2 u2 u3 GND sky130_fd_pr__res_high_po w=0.69 l=136
xrb3 u3 u4 GND sky130_fd_pr__res_high_po w=0.69 l=136
xrb4 u4 u5 GND sky130_fd_pr__res_high_po w=0.69 l=136
xrb5 u5 u6 GND sky130_fd_pr__res_high_po w=0.69 l=136
xrb6 u6 GND GND sky130_fd_pr__res_high_po w=0.69 l=136

* push-pull follower
xmn1 VCC gn vm vm sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 ad=200 as=200 pd=801 ps=801 ; 1.4 mA out of vm within 0.3 v
xmp1 GND gp vm vm sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 ad=400 as=400 pd=1601 ps=1601 ; 1.4 mA into vm within 0.3 v

* standby: follower off and vm on gnd, so no well forward-biases at any bus voltage
xmsg gn SB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmsv vm SB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=12 as=12 pd=44 ps=44 ; tens of ohms, 1.6 mA with both pins at 12 v

* wells on vm and vr: p-well to deep n-well and n-well to substrate
cjvm vm GND 0.3p
cjvr vr GND 0.08p

* wire
cwvm vm GND 60f
cwvr vr GND 10f
cwgn gn GND 15f
cwgp gp GND 15f
cwxp XP GND 20f
cwxn XN GND 20f
cwam am GND 10f
cwbm bm GND 10f
cwa1 a1 GND 3f
cwa2 a2 GND 3f
cwa3 a3 GND 3f
cwa4 a4 GND 3f
cwa5 a5 GND 3f
cwb1 b1 GND 3f
cwb2 b2 GND 3f
cwb3 b3 GND 3f
cwb4 b4 GND 3f
cwb5 b5 GND 3f
cwlt LT GND 2f
cwt1 t1 GND 2f
cwt2 t2 GND 2f
cwt3 t3 GND 2f
cwu1 u1 GND 2f
cwu2 u2 GND 2f
cwu3 u3 GND 2f
cwu4 u4 GND 2f
cwu5 u5 GND 2f
cwu6 u6 GND 2f

* mim plates
cwc1 c1 GND 16f ; bottom plate of xc1b and strap
cwc2 c2 GND 5f ; two top plates and strap
cwd1 d1 GND 16f
cwd2 d2 GND 5f
cwxpb XP GND 10f ; bottom plate of xc1c
cwxnb XN GND 10f
cwpa A GND 18f ; bottom plate of xc1a
cwpb B GND 18f

* strip edges: the kit's res_high_po model carries 58 ff of a 5.73 x 94 um strip's 70 ff to the
* body, half at each end; the rest, its perimeter and heads, is 5.85 ff an end
cea A GND 12f
ceb B GND 12f
cea1 a1 GND 23f
cea2 a2 GND 23f
cea3 a3 GND 23f
cea4 a4 GND 23f
cea5 a5 GND 23f
ceb1 b1 GND 23f
ceb2 b2 GND 23f
ceb3 b3 GND 23f
ceb4 b4 GND 23f
ceb5 b5 GND 23f
cexp XP GND 47f
cexn XN GND 47f
ceam am GND 70f
cebm bm GND 70f
cevm vm GND 70f
.ends
