* majorband-mixer top level

.subckt mixer_top rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half vdd vss
xpath rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half
+ vb_p2 vcm_ref vdd vss mixer_path
xcm bbp bbn vcm_ref vb_p2 iref vdd vss cm_loop
.ends

* The stability bench breaks the common-mode loop between these two levels.
.subckt mixer_path rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half
+ vb_p2 vcm_ref vdd vss

* bias
xbias iref vg_rf vb_p1 vb_dac vlo_cm vcm_ref vdd vss bias_mirror

* RF input and tail coils
xmatch rfp rfn gp gn sp sn vg_rf vss rf_match
xcoils dp dn tp tn vss tail_coils

* LO coupling
xlo lop lon lop_g lon_g vlo_cm vss lo_coupling

* mixer core
xcore gp gn sp sn dp dn tp tn lop_g lon_g bbp bbn vb_p1 vb_p2 vb_dac
+ c5 c4 c3 c2 c1 c0 cb5 cb4 cb3 cb2 cb1 cb0 ch cbh vdd vss mixer_core

* offset comparator
xlp bbp bbn fp fn vss offset_lowpass
xpre fp fn pp pn iref vdd vss preamp
xlatch pp pn strobe comp_q vdd vss strongarm_latch

* code buffers, true and complement
xbuf5 code5 vss vss vdd vdd c5 sky130_fd_sc_hd__buf_1
xbuf4 code4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_1
xbuf3 code3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_1
xbuf2 code2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_1
xbuf1 code1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_1
xbuf0 code0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_1
xbufh half vss vss vdd vdd ch sky130_fd_sc_hd__buf_1
xinv5 code5 vss vss vdd vdd cb5 sky130_fd_sc_hd__inv_1
xinv4 code4 vss vss vdd vdd cb4 sky130_fd_sc_hd__inv_1
xinv3 code3 vss vss vdd vdd cb3 sky130_fd_sc_hd__inv_1
xinv2 code2 vss vss vdd vdd cb2 sky130_fd_sc_hd__inv_1
xinv1 code1 vss vss vdd vdd cb1 sky130_fd_sc_hd__inv_1
xinv0 code0 vss vss vdd vdd cb0 sky130_fd_sc_hd__inv_1
xinvh half vss vss vdd vdd cbh sky130_fd_sc_hd__inv_1

* strobe after the falling clock edge
* Four kit delay buffers give the trim DAC at least 4 ns from the last code
* change at c5..c0 to the strobe at every corner. comp reaches the trim logic
* at least 2.7 ns before the next rising edge, but a decision on an input at
* the trip point can take much longer. The strobe is made from the clk pin,
* not from the trim logic's clock tree.
xdly1 clk vss vss vdd vdd strobe_d1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly2 strobe_d1 vss vss vdd vdd strobe_d2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly3 strobe_d2 vss vss vdd vdd strobe_d3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly4 strobe_d3 vss vss vdd vdd strobe_d4 sky130_fd_sc_hd__clkdlybuf4s50_1
xclkinv strobe_d4 vss vss vdd vdd strobe sky130_fd_sc_hd__clkinv_4

* comparator output driver
xcompbuf comp_q vss vss vdd vdd comp sky130_fd_sc_hd__buf_2

* wire estimates between blocks
cw_bbp bbp vss 15f
cw_bbn bbn vss 15f
cw_gp gp vss 10f
cw_gn gn vss 10f
cw_lop lop_g vss 8f
cw_lon lon_g vss 8f
cw_fp fp vss 5f
cw_fn fn vss 5f
cw_pp pp vss 5f
cw_pn pn vss 5f
cw_strobe strobe vss 10f
cw_dp dp vss 5f
cw_dn dn vss 5f
cw_tp tp vss 5f
cw_tn tn vss 5f
.ends
