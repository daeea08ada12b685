.subckt obuf CO RO VCC GND
* first stage, light load on co
xn1 n1 CO GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xp1 n1 CO VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=0.5 ad=1.1 as=1.1 pd=5.4 ps=5.4

xn2 n2 n1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xp2 n2 n1 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=4.5 as=4.5 pd=19 ps=19

* 10 um fingers, shared diffusion
xn3 n3 n2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 ad=4.2 as=4.2 pd=16 ps=16
xp3 n3 n2 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.6 as=9.6 pd=36 ps=36

* output, 15 pf
xn4 RO n3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=12 as=12 pd=44 ps=44
xp4 RO n3 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=90 l=0.5 ad=27 as=27 pd=99 ps=99

* wire
cw1 n1 GND 3f
cw2 n2 GND 5f
cw3 n3 GND 10f
.ends
