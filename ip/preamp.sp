.subckt preamp XP XN OP ON NBIAS PBIAS VCC GND

* tail reference, own diode in the isolated p-well
xmr1 NT PBIAS VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21 ; iref copy
xmr2 NT NT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 ; matches the bias reference

* input pair
xmt S NT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=6 as=6 pd=25 ps=25 ; 3 x iref, 30 ua
xm1 ON XP S S sky130_fd_pr__nfet_g5v0d10v5 w=200 l=4 ad=100 as=100 pd=401 ps=401 ; 800 um2 for offset, wide for gm/id near 16
xm2 OP XN S S sky130_fd_pr__nfet_g5v0d10v5 w=200 l=4 ad=100 as=100 pd=401 ps=401
xrl1 VCC OP GND sky130_fd_pr__res_high_po w=1.41 l=74 ; 17.3 kohm, sets vcc - 0.35 v
xrl2 VCC ON GND sky130_fd_pr__res_high_po w=1.41 l=74

* fail-safe offset
* a quarter-scale pair at the same density with its gates 0.92 % of vcc apart shifts the input by
* about m dv = 0.25 x 46 mv, whatever gm does. expected drift +-10 % (+-1.15 mv) from vcc over 4.5 to
* 5.5 v. simulated -10.0 mv at ss and -12.6 mv at ff, and within 0.3 mv over the input common mode.
xmta SA NT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=1.5 as=1.5 pd=7 ps=7 ; 0.75 x iref, m = 0.25
xma1 ON TP SA SA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=25 as=25 pd=101 ps=101 ; quarter of m1
xma2 OP TN SA SA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=25 as=25 pd=101 ps=101
xrd1 VCC TP GND sky130_fd_pr__res_high_po w=0.35 l=262
xrd2 TP TN GND sky130_fd_pr__res_high_po w=1.41 l=20.2 ; 4.9 kohm, dv = 0.92 % of vcc
xrd3 TN GND GND sky130_fd_pr__res_high_po w=0.35 l=262

* p-well to deep n-well
cjs S VCC 400f
cja SA VCC 100f

* wire
cw1 OP GND 20f
cw2 ON GND 20f
cw3 S GND 10f
cw4 SA GND 5f
cw5 NT GND 10f
cw6 TP GND 5f
cw7 TN GND 5f
.ends
