* two-finger pair and a lone device, in the form of a flat extraction
.subckt pair d1 d2 g s vss
X0 d1 g s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.3 as=0.9 ps=6.6 w=3 l=0.15
X1 s g d1 vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.3 as=0.5 ps=3.3 w=3 l=0.15
X2 d2 g s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.3 as=0.9 ps=6.6 w=3 l=0.15
X3 d1 vss d2 vss sky130_fd_pr__res_high_po_2p85 l=9.69
C0 d1 vss 1.5e-15
C1 d1 d2 2.5e-16
.ends
