.subckt bias VCC GND NBIAS PBIAS SB

* beta multiplier, k = 4
xmn1 NBIAS NBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 ; reference device of the interface
xmn2 PBIAS NBIAS RS RS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=8 as=8 pd=33 ps=33 ; 4 x mn1
xmp1 PBIAS PBIAS VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21 ; reference device of the interface
xmp2 NBIAS PBIAS VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=9.3 l=2 ad=4.65 as=4.65 pd=19.6 ps=19.6 ; 7 % under mp1 for its 2.5 v higher vds
xrb RS GND GND sky130_fd_pr__res_high_po w=1.41 l=74.5 ; 17.5 kohm, 10 ua at tt

* mn2 sits in an isolated p-well tied to its source, so body effect stays out of the law
cjrs RS VCC 50f ; p-well to deep n-well, 240 um2

* start-up, about 1 ua once running
xms0 SU0 SB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; opens the chain in standby
xms1 SU1 GND SU0 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; pull-up, 80 um long in four
xms2 SU2 GND SU1 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms3 SU3 GND SU2 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms4 ST GND SU3 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms5 ST NBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 ; sinks 10 x the pull-up once running
xms6 PBIAS ST NBIAS GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; kick, off with st at gnd

* standby: core, chain and kick all held off, and let go together
xmc1 NBIAS SB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2 PBIAS SBN VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc3 ST SB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmi1 SBN SB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmi2 SBN SB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire
cw1 NBIAS GND 20f
cw2 PBIAS VCC 20f
cw3 RS GND 5f
cw4 ST GND 5f
cw5 SU1 GND 2f
cw6 SU2 GND 2f
cw7 SU3 GND 2f
cw8 SU0 GND 2f
cw9 SBN GND 5f
.ends
