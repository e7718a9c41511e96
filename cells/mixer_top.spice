* majorband-mixer top level

.include code_drivers.spice
.include strobe_chain.spice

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
xcodes code5 code4 code3 code2 code1 code0 half c5 c4 c3 c2 c1 c0 ch
+ cb5 cb4 cb3 cb2 cb1 cb0 cbh vdd vss code_drivers

* strobe after the falling clock edge
xstrobe clk strobe vdd vss strobe_chain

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
