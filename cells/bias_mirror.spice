* bias mirror

.subckt bias_mirror iref vg_rf vb_p1 vb_dac vlo_cm vcm_ref vb_tail vdd vss

* reference, stacked diodes for the cascode gate
* 5 uA per um of width at L = 1 on vb_tail, the wide cascode keeps iref below 1.5 V
XN0 vb_tail vb_tail vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN0C iref iref vb_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* common-mode reference, vdd - 0.40 V
* twelve load-sized resistors carry 48 uA, 9 uA of it into the cm_loop divider
XN1 n1 vb_tail vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=1 nf=1 ad=2.262 as=2.262 pd=16.18 ps=16.18
XN1C vcm_ref iref n1 vss sky130_fd_pr__nfet_01v8 w=7.8 l=1 nf=1 ad=2.262 as=2.262 pd=16.18 ps=16.18
XRC1 vdd r1 vss sky130_fd_pr__res_high_po w=2.85 l=4.8
XRC2 r1 r2 vss sky130_fd_pr__res_high_po w=2.85 l=4.8
XRC3 r2 r3 vss sky130_fd_pr__res_high_po w=2.85 l=4.8
XRC4 r3 r4 vss sky130_fd_pr__res_high_po w=2.85 l=4.8
XRC5 r4 r5 vss sky130_fd_pr__res_high_po w=2.85 l=4.8
XRC6 r5 r6 vss sky130_fd_pr__res_high_po w=2.85 l=4.8
XRC7 r6 r7 vss sky130_fd_pr__res_high_po w=2.85 l=4.8
XRC8 r7 r8 vss sky130_fd_pr__res_high_po w=2.85 l=4.8
XRC9 r8 r9 vss sky130_fd_pr__res_high_po w=2.85 l=4.8
XRC10 r9 r10 vss sky130_fd_pr__res_high_po w=2.85 l=4.8
XRC11 r10 r11 vss sky130_fd_pr__res_high_po w=2.85 l=4.8
XRC12 r11 vcm_ref vss sky130_fd_pr__res_high_po w=2.85 l=4.8

* bleed-1 replica, near half a finger at 50 uA
* The ratios leave bleed 2 near 0.1 mA without LO and 0.3 mA with it. The LO lifts the
* quad tail near 0.11 V, which adds about 0.2 mA of quad current per side.
XN2 vb_p1 vb_tail vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2 vb_p1 vb_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* driver replica, 110 uA from a copy of the bleed-1 replica
* the replica runs at Vds = Vgs near 0.9 V, so it is 1.875 um wide for 110 uA, not 2.75
XP3 vg_rf vb_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN3 vg_rf vg_rf vss vss sky130_fd_pr__nfet_01v8 w=1.875 l=0.15 nf=1 ad=0.5437 as=0.5437 pd=4.33 ps=4.33

* DAC unit replica, 16 fingers at 32 uA
* the LSB is near 1.8 uA, not 1.45, because quad and bleed-2 output resistance bring the load to near 540 Ohm
XN4 vb_dac vb_tail vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
XP4 vb_dac vb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=41.28 ps=46.44

* quad gate common mode, 0.74 of vdd
XRL1 vdd vlo_cm vss sky130_fd_pr__res_high_po w=0.35 l=30
XRL2 vlo_cm vss vss sky130_fd_pr__res_high_po w=0.35 l=87

* decoupling
XCG vg_rf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCL vlo_cm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCP1 vb_p1 vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCD vb_dac vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCT vb_tail vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends
