.subckt preamp XP XN OP ON NBIAS PBIAS VCC GND SB CO
* nbias is not used

* m repeats a drawn finger; mult sizes its one mismatch draw to the whole width

* tail mirror, two rows of 0.5 um fingers so every copy sees the same width
xmr1 NT PBIAS VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 m=2 mult=2 ad=1.54 as=1.54 pd=8.12 ps=8.12 ; iref copy, 10 um
xmr2 NT NT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 m=8 mult=8 ad=0.1025 as=0.1025 pd=0.91 ps=0.91 ; 4 um as the bias reference, in fingers
xmt S NT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 m=48 mult=48 ad=0.1025 as=0.1025 pd=0.91 ps=0.91 ; 6 x iref, 60 ua

* input pair, in its own p-well over deep n-well, body on the well follower's SR
xm1 ON XP S SR sky130_fd_pr__nfet_g5v0d10v5 w=25 l=4 m=8 mult=8 ad=5.125 as=5.125 pd=25.41 ps=25.41 ; 200 um, 800 um2 for offset, wide for gm/id near 16
xm2 OP XN S SR sky130_fd_pr__nfet_g5v0d10v5 w=25 l=4 m=8 mult=8 ad=5.125 as=5.125 pd=25.41 ps=25.41
* loads 9.6 kohm in two strips each: half the load at twice the current halves the output pole,
* vcc - 0.41 v and gain 4.5 at the drawn 6 : 1 tail. 2.85 um strips, because a load mismatch
* offsets the input by dr/r x 0.41 v / 4.5, the largest term of the threshold spread
xrl1a VCC la GND sky130_fd_pr__res_high_po_2p85 l=40.6
xrl1b la OP GND sky130_fd_pr__res_high_po_2p85 l=40.6
xrl2a VCC lb GND sky130_fd_pr__res_high_po_2p85 l=40.6
xrl2b lb ON GND sky130_fd_pr__res_high_po_2p85 l=40.6

* well follower: a small pair on the same inputs holds the shared p-well 0.1 to 0.2 v under S, so
* a common-mode fall slews the well's 378 ff to vcc from this tail, not from the main pair's; the
* schematic can't carry that junction (lvs refuses it), so only the extracted cell shows the hazard
xmw1 VCC XP SR SR sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 7 x the pair's density, sr under s
xmw2 VCC XN SR SR sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtw SR NT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 m=32 mult=32 ad=0.1025 as=0.1025 pd=0.91 ps=0.91 ; 4 x iref, 40 ua slews 378 ff at 0.106 v/ns

* fail-safe offset
* a quarter-scale pair at the same density with its gates 0.91 % of vcc apart shifts the input by
* about m dv = 0.25 x 45 mv, whatever gm does. expected drift +-10 % (+-1.15 mv) from vcc over 4.5 to
* 5.5 v. extracted -9.87 to -10.16 mv at ss, -40 c and -11.69 to -11.88 mv at ff, 125 c, and within
* 0.3 mv over the input common mode.
xmta SA NT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 m=9 mult=9 ad=0.1025 as=0.1025 pd=0.91 ps=0.91 ; 1.125 x iref, always in the pair
* switched width, provisional (schematic only, not drawn): co high steers xmtb's 0.375 x iref into
* sa, the quarter pair's m grows by a third and the shift moves out to vit-; co low steers it to vcc
xmtb SW NT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 m=3 mult=3 ad=0.1025 as=0.1025 pd=0.91 ps=0.91 ; 0.375 x iref, a quarter of the tail
xmsa SA CO SW GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; on with co high
xmsv VCC COB SW GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; on with co low
xmip COB CO VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; co-bar
xmin COB CO GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1 ON TP SA SA sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=4 m=4 mult=4 ad=2.5625 as=2.5625 pd=12.91 ps=12.91 ; quarter of m1, own p-well
xma2 OP TN SA SA sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=4 m=4 mult=4 ad=2.5625 as=2.5625 pd=12.91 ps=12.91
* rd1 and rd3 in eight strips each, 261.6 kohm, folded alike
* cut in standby at the top, so its 2 kohm sits in series with 528 kohm and moves the shift by 0.4 %
xms DT SB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82 ; off in standby
xrd1a DT d1 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd1b d1 d2 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd1c d2 d3 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd1d d3 d4 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd1e d4 d5 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd1f d5 d6 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd1g d6 d7 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd1h d7 TP GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd2 TP TN GND sky130_fd_pr__res_high_po_1p41 l=19.8 ; 4.8 kohm, dv = 0.91 % of vcc, centre 2 mv inside -115 mv at the bus
xrd3a TN e1 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd3b e1 e2 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd3c e2 e3 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd3d e3 e4 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd3e e4 e5 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd3f e5 e6 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd3g e6 e7 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd3h e7 GND GND sky130_fd_pr__res_high_po_0p35 l=31.9
.ends
