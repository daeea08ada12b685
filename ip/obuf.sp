.subckt obuf CO RO VCC GND OE
* m repeats a drawn finger; mult sizes its one mismatch draw to the whole width

* first stage, light load on co
xn1 n1 CO GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82
xp1 n1 CO VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=0.5 ad=0.902 as=0.902 pd=5.22 ps=5.22

xn2 n2 n1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 m=2 mult=2 ad=0.615 as=1.23 pd=3.41 ps=6.82 ; 6 um
xp2 n2 n1 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 m=2 mult=2 ad=1.435 as=2.87 pd=7.41 ps=14.82 ; 14 um

* tri-state: nand into the pmos gate, nor into the nmos gate; oe low turns both off
xni OEN OE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.82 as=0.82 pd=4.82 ps=4.82
xpi OEN OE VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.05 as=2.05 pd=10.82 ps=10.82
xna1 pg n2 na GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=4 mult=4 ad=1.025 as=1.025 pd=5.41 ps=5.41 ; 20 um, two in series, 14 um alone before
xna2 na OE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=4 mult=4 ad=1.025 as=1.537 pd=5.41 ps=8.115
xpa1 pg n2 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 m=2 mult=2 ad=1.64 as=3.28 pd=8.41 ps=16.82 ; 16 um
xpa2 pg OE VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.64 as=1.64 pd=8.82 ps=8.82
xpo1 ng n2 no VCC sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 m=4 mult=4 ad=1.64 as=1.64 pd=8.41 ps=8.41 ; 32 um, the fall leads, against the comparator's slower fall
xpo2 no OEN VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 m=4 mult=4 ad=1.64 as=2.46 pd=8.41 ps=12.62
xno1 ng n2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=2 mult=2 ad=0.82 as=1.64 pd=4.41 ps=8.82 ; 8 um
xno2 ng OEN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.82 as=0.82 pd=4.82 ps=4.82

* output, 15 pf
xn4 RO ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=8 mult=8 ad=1.025 as=1.281 pd=5.41 ps=6.763 ; 40 um
xp4 RO pg VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=0.5 m=12 mult=12 ad=1.537 as=1.794 pd=7.91 ps=9.228 ; 90 um
.ends
