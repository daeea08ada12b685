.subckt enable RE_N SB OE NBIAS PBIAS VCC GND

* pull-up: a long diode to vcc, about 0.1 ua into a 3.3 v host
xpu1 pu1 RE_N VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.0861 as=0.1722 pd=0.83 ps=1.66 ; 100 um long in five
xpu2 pu2 RE_N pu1 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.0861 as=0.0861 pd=0.83 ps=0.83
xpu3 pu3 RE_N pu2 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.0861 as=0.0861 pd=0.83 ps=0.83
xpu4 pu4 RE_N pu3 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.0861 as=0.0861 pd=0.83 ps=0.83
xpu5 RE_N RE_N pu4 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1722 as=0.0861 pd=1.66 ps=0.83

* input, ratioed for ttl thresholds; the weak path alone runs in standby,
* the run path ten times stronger joins it once awake for fast enable times
xiw1 iw1 RE_N VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.0861 as=0.1722 pd=0.83 ps=1.66 ; 60 um long in three
xiw2 iw2 RE_N iw1 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.0861 as=0.0861 pd=0.83 ps=0.83
xiw3 X RE_N iw2 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1722 as=0.0861 pd=1.66 ps=0.83
xnw X RE_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1722 as=0.1722 pd=1.66 ps=1.66
xir1 ir1 SB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.205 pd=2.82 ps=1.41
xir2 X RE_N ir1 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1722 as=0.1722 pd=1.66 ps=1.66
xnr1 X RE_N ir3 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.3 ad=0.1722 as=0.1722 pd=1.66 ps=1.66
xnrh1 X RE_N irh GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.1722 as=0.1722 pd=1.66 ps=1.66 ; hysteresis
xnrh2 irh DIS ir3 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1722 as=0.1722 pd=1.66 ps=1.66
xnr2 ir3 SBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.205 pd=2.82 ps=1.41

* dis high while re_n is high
xnd DIS X GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1722 as=0.0861 pd=1.66 ps=0.83
xpd DIS X VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.205 pd=2.82 ps=1.41
xnd2 DISN DIS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1722 as=0.0861 pd=1.66 ps=0.83
xpd2 DISN DIS VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.205 pd=2.82 ps=1.41

* standby filter: sb rises once dis has held for about 0.7 rc, and falls as soon as re_n does
xrf1 DIS f1 GND sky130_fd_pr__res_high_po_0p35 l=100 ; 465 kohm in five
xrf2 f1 f2 GND sky130_fd_pr__res_high_po_0p35 l=100
xrf3 f2 f3 GND sky130_fd_pr__res_high_po_0p35 l=100
xrf4 f3 f4 GND sky130_fd_pr__res_high_po_0p35 l=100
xrf5 f4 F GND sky130_fd_pr__res_high_po_0p35 l=100
xcf F GND sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; 0.5 pf
xnf F DISN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.205 pd=2.82 ps=1.41 ; reset from a clean edge: x itself
* moves slowly in standby, and the reset's miller charge pulled it back
xnsn SBN F GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1722 as=0.0861 pd=1.66 ps=0.83
xpsn SBN F VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.205 pd=2.82 ps=1.41
xnsb SB SBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.82 as=0.82 pd=4.82 ps=4.82
xpsb SB SBN VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.05 as=1.025 pd=10.82 ps=5.41

* bias running: a copy of the reference device, stacked to cut its leakage at low supply,
* against a long pull-up
xbg1 BGN NBIAS bg0 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.64 as=0.82 pd=8.82 ps=4.41
xbg0 bg0 NBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=0.82 as=1.64 pd=4.41 ps=8.82
xbg2 bg2 GND VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.0861 as=0.1722 pd=0.83 ps=1.66 ; 60 um long in three
xbg3 bg3 GND bg2 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.0861 as=0.0861 pd=0.83 ps=0.83
xbg4 BGN GND bg3 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1722 as=0.0861 pd=1.66 ps=0.83

* supply up: vcc / 3 on a quarter copy of the reference device against a quarter of iref,
* so d falls once vcc / 3 passes nbias, near 3.3 v
xvs DV SB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.205 pd=2.82 ps=1.41 ; divider off in standby
xrv1 DV v1 GND sky130_fd_pr__res_high_po_0p35 l=94
xrv2 v1 v2 GND sky130_fd_pr__res_high_po_0p35 l=94
xrv3 v2 v3 GND sky130_fd_pr__res_high_po_0p35 l=94
xrv4 v3 v4 GND sky130_fd_pr__res_high_po_0p35 l=94
xrv5 v4 v5 GND sky130_fd_pr__res_high_po_0p35 l=94
xrv6 v5 VD GND sky130_fd_pr__res_high_po_0p35 l=94
xrv7 VD v7 GND sky130_fd_pr__res_high_po_0p35 l=94
xrv8 v7 v8 GND sky130_fd_pr__res_high_po_0p35 l=94
xrv9 v8 GND GND sky130_fd_pr__res_high_po_0p35 l=94
xvd1 D VD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.41 as=0.41 pd=2.82 ps=2.82
xvd2 D PBIAS VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=2 ad=1.025 as=1.025 pd=5.82 ps=5.82
xvd3 D SB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1722 as=0.0861 pd=1.66 ps=0.83 ; held in standby

* low supply guard: a pmos diode into a resistor, so q stays under the inverter's threshold until
* vcc passes about 2 |vtp|, below which d and bgn are held by leakage rather than by their pull-ups
xq0 q0 SB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82 ; off in standby
xq1 Q Q q0 VCC sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.64 as=1.64 pd=8.82 ps=8.82
xrq1 Q r1 GND sky130_fd_pr__res_high_po_0p35 l=94 ; 520 kohm in six
xrq2 r1 r2 GND sky130_fd_pr__res_high_po_0p35 l=94
xrq3 r2 r3 GND sky130_fd_pr__res_high_po_0p35 l=94
xrq4 r3 r4 GND sky130_fd_pr__res_high_po_0p35 l=94
xrq5 r4 r5 GND sky130_fd_pr__res_high_po_0p35 l=94
xrq6 r5 GND GND sky130_fd_pr__res_high_po_0p35 l=94
xnqn QN Q GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1722 as=0.0861 pd=1.66 ps=0.83
xpqn QN Q VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1722 as=0.0861 pd=1.66 ps=0.83

* good = bias running, supply up and past the guard
xng1 G BGN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1722 as=0.0861 pd=1.66 ps=0.83
xng2 G D GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0861 as=0.0861 pd=0.83 ps=0.83
xng3 G QN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0861 as=0.1722 pd=0.83 ps=1.66
xpg1 pg1 BGN VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.3075 as=0.615 pd=1.91 ps=3.82
xpg2 pg2 D pg1 VCC sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.3075 as=0.3075 pd=1.91 ps=1.91
xpg3 G QN pg2 VCC sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.615 as=0.3075 pd=3.82 ps=1.91

* wake timer: ready about 0.7 rc after good, held until standby
xrt1 G t1 GND sky130_fd_pr__res_high_po_0p35 l=100 ; 560 kohm in six
xrt2 t1 t2 GND sky130_fd_pr__res_high_po_0p35 l=100
xrt3 t2 t3 GND sky130_fd_pr__res_high_po_0p35 l=100
xrt4 t3 t4 GND sky130_fd_pr__res_high_po_0p35 l=100
xrt5 t4 t5 GND sky130_fd_pr__res_high_po_0p35 l=100
xrt6 t5 T GND sky130_fd_pr__res_high_po_0p35 l=100
xct T GND sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pf
xnt T SB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82 ; reset
xpk1 k1 SB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0861 as=0.0861 pd=0.83 ps=0.83 ; keeper
xpk2 T RN k1 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1722 as=0.0861 pd=1.66 ps=0.83
xnrn RN T GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1722 as=0.0861 pd=1.66 ps=0.83
xprn RN T VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.205 pd=2.82 ps=1.41

* oe = ready and not dis
xno1 OE DIS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.205 as=0.41 pd=1.41 ps=2.82
xno2 OE RN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.205 as=0.41 pd=1.41 ps=2.82
xpo1 po1 RN VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.025 as=1.025 pd=5.41 ps=5.41
xpo2 OE DIS po1 VCC sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.05 as=1.025 pd=10.82 ps=5.41
.ends
