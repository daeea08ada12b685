* four fingers of one device, one drawn the other way round, an end finger with a wider source, a pmos
.subckt t D G S B VCC
X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 ad=1.025 pd=5.41 as=2.05 ps=10.82 w=5 l=1
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 ad=1.025 pd=5.41 as=2.05 ps=10.82 w=5 l=1
X2 S G D B sky130_fd_pr__nfet_g5v0d10v5 ad=2.05 pd=10.82 as=1.025 ps=5.41 w=5 l=1
X3 D G S B sky130_fd_pr__nfet_g5v0d10v5 ad=1.025 pd=5.41 as=2.05 ps=10.82 w=5 l=1
X4 D G S B sky130_fd_pr__nfet_g5v0d10v5 ad=1.025 pd=5.41 as=3.1 ps=12.82 w=5 l=1
X5 D G VCC VCC sky130_fd_pr__pfet_g5v0d10v5 ad=1.025 pd=5.41 as=1.025 ps=5.41 w=5 l=1
X6 D S B sky130_fd_pr__res_high_po_5p73 l=20
Cw0 D B 1.5e-15
.ends t
