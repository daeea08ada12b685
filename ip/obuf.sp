.subckt obuf CO RO VCC GND OE
* first stage, light load on co
xn1 n1 CO GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xp1 n1 CO VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=0.5 ad=1.1 as=1.1 pd=5.4 ps=5.4

xn2 n2 n1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
xp2 n2 n1 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=7 as=7 pd=29 ps=29

* tri-state: nand into the pmos gate, nor into the nmos gate; oe low turns both off
xni OEN OE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xpi OEN OE VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
xna1 pg n2 na GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=6 as=6 pd=23 ps=23 ; two in series, 14 um alone before
xna2 na OE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=6 as=6 pd=23 ps=23
xpa1 pg n2 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.8 as=4.8 pd=19 ps=19
xpa2 pg OE VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=6.4 ps=6.4
xpo1 ng n2 no VCC sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.6 as=9.6 pd=36 ps=36 ; the fall leads, against the comparator's slower fall
xpo2 no OEN VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.6 as=9.6 pd=36 ps=36
xno1 ng n2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=10 ps=10
xno2 ng OEN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* output, 15 pf
xn4 RO ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=12 as=12 pd=44 ps=44
xp4 RO pg VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=90 l=0.5 ad=27 as=27 pd=99 ps=99

* wire
cw1 n1 GND 3f
cw2 n2 GND 8f
cw3 pg GND 8f
cw4 ng GND 6f
cw5 OEN GND 3f
.ends
