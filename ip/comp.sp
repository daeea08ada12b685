.subckt comp OP ON CO NBIAS PBIAS VCC GND SB
* input pair, weak inversion; body at gnd keeps it saturated near vcc
xm1 d1 OP tail GND sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 ad=30 as=30 pd=121 ps=121
xm2 d2 ON tail GND sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 ad=30 as=30 pd=121 ps=121
* tail, 6 x reference; pbias is not used
xm0 tail NBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49

* diode loads, low gm/id; l = 1.5 for the own width's sigma
xm3 d1 d1 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1.5 ad=6 as=6 pd=25 ps=25
xm4 d2 d2 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1.5 ad=6 as=6 pd=25 ps=25
* cross-coupled loads, 1.25 x diode: the comparator's own width, 12.7 to 23.2 mv here, about 9 mv at the bus
* at ss, -40 c; the preamplifier switches the rest
xm5 d1 d2 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1.5 ad=7.5 as=7.5 pd=31 ps=31
xm6 d2 d1 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1.5 ad=7.5 as=7.5 pd=31 ps=31

* gain stage
xm7 ng d1 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=15 ps=15
xm8 n2 d2 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=7 l=1 ad=3.5 as=3.5 pd=15 ps=15
xm9 ng ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xm10 n2 ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9

* n2 held low in standby, so co sits high with no floating gate
xm13 n2 SB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.172 as=0.172 pd=1.66 ps=1.66

* latch preset: d2 at vcc in standby, so the latch wakes with co high; off while running
xm14 SBN SB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm15 SBN SB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* one square small beside d2's 28 fF; the dummy on d1 keeps both drains alike
xm16 d2 SBN VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm17 d1 VCC VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* output inverter
xm11 CO n2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xm12 CO n2 VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11

.ends
