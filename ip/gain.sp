.subckt gain IP IN OP ON NBIAS VCC GND
* pair in moderate inversion, in the substrate like the comparator pair
xm1 ON IP S GND sky130_fd_pr__nfet_g5v0d10v5 w=42 l=1.4 ad=21 as=21 pd=85 ps=85 ; 59 um2, 0.34 mv at the preamp input
xm2 OP IN S GND sky130_fd_pr__nfet_g5v0d10v5 w=42 l=1.4 ad=21 as=21 pd=85 ps=85
xm0 S NBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33 ; 2 x iref, 20 ua, large: its mismatch scales the hysteresis at the bus

* loads 13.6 kohm, gain 2.7, pole about 3.5 ns on the comparator
xr1 TOP ON GND sky130_fd_pr__res_high_po_1p41 l=59
xr2 TOP OP GND sky130_fd_pr__res_high_po_1p41 l=59
* common-mode drop, 10 kohm carries the whole tail so the outputs sit near vcc - 0.35 v
xrc VCC TOP GND sky130_fd_pr__res_high_po_1p41 l=43

* wire
cw1 S GND 10f
cw2 TOP GND 5f
.ends
