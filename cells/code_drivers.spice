* trim code drivers

.subckt code_drivers code5 code4 code3 code2 code1 code0 half
+ c5 c4 c3 c2 c1 c0 ch cb5 cb4 cb3 cb2 cb1 cb0 cbh vdd vss

* true bits
xbuf5 code5 vss vss vdd vdd c5 sky130_fd_sc_hd__buf_1
xbuf4 code4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_1
xbuf3 code3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_1
xbuf2 code2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_1
xbuf1 code1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_1
xbuf0 code0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_1
xbufh half vss vss vdd vdd ch sky130_fd_sc_hd__buf_1

* complement bits
xinv5 code5 vss vss vdd vdd cb5 sky130_fd_sc_hd__inv_1
xinv4 code4 vss vss vdd vdd cb4 sky130_fd_sc_hd__inv_1
xinv3 code3 vss vss vdd vdd cb3 sky130_fd_sc_hd__inv_1
xinv2 code2 vss vss vdd vdd cb2 sky130_fd_sc_hd__inv_1
xinv1 code1 vss vss vdd vdd cb1 sky130_fd_sc_hd__inv_1
xinv0 code0 vss vss vdd vdd cb0 sky130_fd_sc_hd__inv_1
xinvh half vss vss vdd vdd cbh sky130_fd_sc_hd__inv_1
.ends
