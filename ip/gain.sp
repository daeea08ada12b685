.subckt gain IP IN OP ON NBIAS VCC GND
* m repeats a drawn finger; mult sizes its one mismatch draw to the whole width

* pair in moderate inversion, in the substrate like the comparator pair; four fingers each, a b b a
xm1 ON IP S GND sky130_fd_pr__nfet_g5v0d10v5 w=10.5 l=1.4 m=4 mult=4 ad=2.1525 as=2.1525 pd=10.91 ps=10.91 ; 59 um2, 0.34 mv at the preamp input
xm2 OP IN S GND sky130_fd_pr__nfet_g5v0d10v5 w=10.5 l=1.4 m=4 mult=4 ad=2.1525 as=2.1525 pd=10.91 ps=10.91
xm0 S NBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 m=2 mult=2 ad=1.64 as=1.64 pd=8.41 ps=8.41 ; 2 x iref, 20 ua, large: its mismatch scales the hysteresis at the bus

* loads 13.8 kohm in two strips each, gain 2.7, pole about 3.5 ns on the comparator;
* strips shortened for the second pair of heads
xr1a TOP la GND sky130_fd_pr__res_high_po_1p41 l=28.95
xr1b la ON GND sky130_fd_pr__res_high_po_1p41 l=28.95
xr2a TOP lb GND sky130_fd_pr__res_high_po_1p41 l=28.95
xr2b lb OP GND sky130_fd_pr__res_high_po_1p41 l=28.95
* common-mode drop, 10 kohm carries the whole tail so the outputs sit near vcc - 0.35 v
xrca VCC lc GND sky130_fd_pr__res_high_po_1p41 l=20.94
xrcb lc TOP GND sky130_fd_pr__res_high_po_1p41 l=20.94
.ends
