.subckt bias VCC GND NBIAS PBIAS SB
* m repeats a drawn finger; mult sizes its one mismatch draw to the whole width

* beta multiplier, k = 4: mn2 in four units of mn1, two in each of two isolated p-wells either side of mn1
xmn1 NBIAS NBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=0.82 as=0.82 pd=4.41 ps=4.41 ; reference device of the interface
xmn2 PBIAS NBIAS RS RS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=4 mult=4 ad=0.82 as=0.82 pd=4.41 ps=4.41 ; 4 x mn1
xmp1 PBIAS PBIAS VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 m=2 mult=2 ad=2.05 as=1.025 pd=10.82 ps=5.41 ; reference device of the interface
xmp2 NBIAS PBIAS VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=4.65 l=2 m=2 mult=2 ad=1.9065 as=1.9065 pd=10.12 ps=10.12 ; 7 % under mp1 for its 2.5 v higher vds
* 10 ua at tt; four strips, sized by simulation: with its heads and the fingered mirror
* the 74.5 um strip of one generic device ran the core 5 % high
xrba RS rb1 GND sky130_fd_pr__res_high_po_1p41 l=17.97
xrbb rb1 rb2 GND sky130_fd_pr__res_high_po_1p41 l=17.97
xrbc rb2 rb3 GND sky130_fd_pr__res_high_po_1p41 l=17.97
xrbd rb3 GND GND sky130_fd_pr__res_high_po_1p41 l=17.97

* start-up, about 1 ua once running
xms0 SU0 SB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1722 as=0.1722 pd=1.66 ps=1.66 ; opens the chain in standby
xms1 SU1 GND SU0 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.0861 as=0.1722 pd=0.83 ps=1.66 ; pull-up, 80 um long in four
xms2 SU2 GND SU1 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1722 as=0.0861 pd=1.66 ps=0.83
xms3 SU3 GND SU2 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.0861 as=0.1722 pd=0.83 ps=1.66
xms4 ST GND SU3 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1722 as=0.0861 pd=1.66 ps=0.83
xms5 ST NBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.64 as=1.64 pd=8.82 ps=8.82 ; sinks 10 x the pull-up once running
xms6 PBIAS ST NBIAS GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.41 as=0.41 pd=2.82 ps=2.82 ; kick, off with st at gnd

* standby: core, chain and kick all held off, and let go together
xmc1 NBIAS SB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82
xmc2 PBIAS SBN VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.82 as=0.82 pd=4.82 ps=4.82
xmc3 ST SB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1722 as=0.1722 pd=1.66 ps=1.66
xmi1 SBN SB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1722 as=0.1722 pd=1.66 ps=1.66
xmi2 SBN SB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.41 as=0.41 pd=2.82 ps=2.82
.ends
