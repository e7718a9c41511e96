* cells for the noise grouping tests
.subckt mixer_core gp gn bbp bbn lop_g lon_g vb_p1 vb_p2 vb_dac c5 cb5 vdd vss
XM0 dp vb_p1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=0.388 ps=2.788 w=2 l=0.15 m=20 mult=20
XM1 dp gp sp vss sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.582 ps=3.988
+ w=3 l=0.15 m=20 mult=20
XM2 bbp lop_g dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM3 bbn vb_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XM4 vdd vb_dac xdacn_s5 vdd sky130_fd_pr__pfet_01v8 w=2 l=1
XM5 bbn c5 xdacn_s5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X62 vdd bbp vss sky130_fd_pr__res_high_po_2p85 l=9.69
X33 vdd vdd vss sky130_fd_pr__res_high_po_2p85 l=9.69
xdacp bbp vb_dac cb5 vdd trim_dac
.ends
.subckt trim_dac out vb_dac d5 vdd
XU5 s5 vb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=32 mult=32
XS5 out d5 s5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends
.subckt rf_match rfp rfn gp gn vg_rf vss
l1p rfp l1p_r 0.944n
r1p l1p_r vss 2.35
xr4p gp vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=0.78
.ends
.subckt cm_loop bbp bbn vb_p2 vdd vss
XRS1 bbp cms vss sky130_fd_pr__res_high_po w=0.35 l=60
XI1 vb_p2 cms vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
