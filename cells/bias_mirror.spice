* bias mirror

.subckt bias_mirror iref vg_rf vb_p1 vb_dac vlo_cm vcm_ref vdd vss

* reference diode with its cascode, 5 uA per um at L = 1
* iref sees one gate-source voltage, near 0.8 V
XN0 n0 iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=2 mult=2
XN0C iref vb_casc n0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=2 mult=2

* cascode gate, 10 uA through a long diode
* At about seven times the reference's current density the diode puts the gate about one
* saturation voltage above the reference's own gate.
XNB1 nb1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB1 nb1 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB2 vb_casc nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB2 vb_casc vb_casc vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* common-mode reference, vdd - 0.40 V
* Three segments of the loads' width carry 150 uA from six fingers of the reference
* diode's size, so the load current is a fixed multiple of iref at every poly corner.
* The cm_loop reference divider takes about 3 uA of it, the one part that follows the
* sheet resistance.
XN1 n1 iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=6 mult=6
XN1C vcm_ref vb_casc n1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=6 mult=6
XRC1 vdd r1 vss sky130_fd_pr__res_high_po w=2.85 l=6.5
XRC2 r1 r2 vss sky130_fd_pr__res_high_po w=2.85 l=6.5
XRC3 r2 vcm_ref vss sky130_fd_pr__res_high_po w=2.85 l=6.5

* bleed-1 gate, 50 uA into a 1.3 um slice of bleed 1
* Its degeneration is the core's scaled by the width ratio, in the same resistor width.
XN2 n2 iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=2 mult=2
XN2C vb_p1 vb_casc n2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=2 mult=2
XP2 vb_p1 vb_p1 s2 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XRP2 vdd s2 vss sky130_fd_pr__res_high_po w=2.85 l=27

* quad current reference, 322 uA
XN3 n3 iref vss vss sky130_fd_pr__nfet_01v8 w=5.85 l=1 nf=1 ad=0.848 as=1.060 pd=6.24 ps=7.89 m=11 mult=11
XN3C nq vb_casc n3 vss sky130_fd_pr__nfet_01v8 w=5.85 l=0.5 nf=1 ad=0.848 as=1.060 pd=6.24 ps=7.89 m=11 mult=11
XP3 nq nq vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=0.725 as=0.845833 pd=5.58 ps=6.51 m=12 mult=12
XP3O vg_rf nq vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=0.725 as=0.845833 pd=5.58 ps=6.51 m=12 mult=12

* replica quad gate, 0.82 of vdd
* 0.155 V above vlo_cm at 1.8 V, and more at a higher supply, like the core tail's lift
* with the LO running
XRL3 vdd vlo_rep vss sky130_fd_pr__res_high_po w=0.35 l=20
XRL4 vlo_rep vss vss sky130_fd_pr__res_high_po w=0.35 l=93.5

* half-circuit replica at a quarter of the core, sets the driver gate
* The replica driver takes the replica bleed-1 current plus the quad reference, so the
* core's quad current follows the reference whatever bleed 1 does. Its drain sits below
* a replica quad slice whose gate is raised, near the core's tail voltage with the LO
* running. With the slice on vlo_cm the LO's lift of the core tail added 46 to 136 uA a
* side, most at ff and 1.9 V, and bleed 2 took all of it. A smaller replica let the
* mismatch of its short devices move the quad current by 0.12 mA sigma.
XRB dr vb_p1 rb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.319 pd=2.29 ps=2.519 m=2 mult=2
XRRB vdd rb vss sky130_fd_pr__res_high_po w=2.85 l=8.8
XRQ vg_rf vlo_rep dr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=3 mult=3
XRD dr vg_rf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.319 pd=2.29 ps=2.519 m=4 mult=4

* DAC unit reference, 16 fingers of 4/1 at 37.5 uA
* An LSB near 2.3 uA keeps the half-span above 45 mV with the 400 Ohm loads at ff_hot.
XN4 n4 iref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XN4C vb_dac vb_casc n4 vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XP4 vb_dac vb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=0.58 as=0.6525 pd=4.58 ps=4.9025 m=16 mult=16

* quad gate common mode, 0.74 of vdd
* 16 uA through the divider shortens the settling of vlo_cm after power-up
XRL1 vdd vlo_cm vss sky130_fd_pr__res_high_po w=0.35 l=10
XRL2 vlo_cm vss vss sky130_fd_pr__res_high_po w=0.35 l=29

* decoupling
XCG vg_rf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCL vlo_cm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCP1 vb_p1 vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCD vb_dac vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCT iref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCC vb_casc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
