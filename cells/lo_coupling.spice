* LO coupling

.subckt lo_coupling lop lon lop_g lon_g vlo_cm vss

* series capacitors, 1 pF against about 60 fF of quad gate
XCP lop lop_g sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCN lon lon_g sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate bias, 10 kOhm keeps the corner well below 3.4 GHz
XRP lop_g vlo_cm vss sky130_fd_pr__res_high_po w=0.35 l=10
XRN lon_g vlo_cm vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends
