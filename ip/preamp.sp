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

* fail-safe offset and hysteresis
* a quarter-scale pair at the same density with its gates 0.98 % of vcc apart shifts the input by
* about m dv, whatever gm does; its tail is 1.25 x iref, and 0.25 x iref more while co is high, so
* the channel's two trip points are the one term at two currents and both drift with it (+-10 %).
* schematic and extracted alike: centre -9.90 to -12.11 mv, switched width 1.31 to 1.63 mv at the input (preamp_shift,
* five corners, three temperatures, three common modes)
xmta SA NT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 m=10 mult=10 ad=0.1025 as=0.1025 pd=0.91 ps=0.91 ; 1.25 x iref, always in sa
xmtb SW NT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 m=2 mult=2 ad=0.1025 as=0.1025 pd=0.91 ps=0.91 ; 0.25 x iref, a sixth of the pair's tail, switched

* co high (a - b past vit+) steers xmtb into sa, which moves the threshold to vit-; co low
* steers it into vcc. only sw moves, so the new width follows co's edge within a few ns
xmsa SA CO SW GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82 ; to the quarter pair
xmsv VCC COB SW GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82 ; to vcc
xmci COB CO GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82
xmcp COB CO VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82

* standby: tails off and every tail node to vcc, so no node floats; to gnd the pairs would conduct
* from xp and xn, which the bus at +12 v holds at 1.2 v
xmbi SBN SB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82
xmbp SBN SB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82
xmnt NT SB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82 ; tails off
xmus S SBN VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82
xmur SR SBN VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82
xmua SA SBN VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82
xmuw SW SBN VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82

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
xrd2 TP TN GND sky130_fd_pr__res_high_po_1p41 l=21.6 ; 5.2 kohm, dv = 0.98 % of vcc, the mean tail of 11 fingers puts the centre near -115 mv at the bus
xrd3a TN e1 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd3b e1 e2 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd3c e2 e3 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd3d e3 e4 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd3e e4 e5 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd3f e5 e6 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd3g e6 e7 GND sky130_fd_pr__res_high_po_0p35 l=31.9
xrd3h e7 GND GND sky130_fd_pr__res_high_po_0p35 l=31.9
.ends
