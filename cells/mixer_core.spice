* mixer core

.subckt mixer_core gp gn sp sn dp dn tp tn lop_g lon_g bbp bbn vb_p1 vb_p2 vb_dac
+ c5 c4 c3 c2 c1 c0 cb5 cb4 cb3 cb2 cb1 cb0 vdd vss

* driver pair, 20 fingers of 3 um
* 2.4 mA at Vgs near 0.93 V, gate capacitance near 47 fF in the last ladder shunt
XD1 dp gp sp vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XD2 dn gn sn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38

* bleed 1, two thirds of the driver current
* short L keeps the drain capacitance low, its poor output resistance sits behind the tail coil
XB1 dp vb_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
XB2 dn vb_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

* switching quad, drains on the inner strips
* 16 um each, sized against the 60 fF quad-side tail budget
* quad-side tail per side at tt: 2 x (8.7 fF Cgs + 1.7 fF source junction) + 10 fF wire = 31 fF
XQ1 bbp lop_g tp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XQ2 bbn lon_g tp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XQ3 bbn lop_g tn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XQ4 bbp lon_g tn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* bleed 2, gates from cm_loop
* L = 0.25 gives an output resistance near 20 kOhm
* sized for 0.3 mA with the LO running, when the lifted quad tail adds near 0.2 mA of quad current
XB3 bbp vb_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XB4 bbn vb_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* trim DACs, side P on the complement bits
xdacp bbp vb_dac cb5 cb4 cb3 cb2 cb1 cb0 vdd trim_dac
xdacn bbn vb_dac c5 c4 c3 c2 c1 c0 vdd trim_dac

* loads, 667 Ohm
XRL1 vdd bbp vss sky130_fd_pr__res_high_po w=2.85 l=4.6
XRL2 vdd bbn vss sky130_fd_pr__res_high_po w=2.85 l=4.6

* wire estimates inside the core
cwc_dp dp vss 10f
cwc_dn dn vss 10f
cwc_tp tp vss 5f
cwc_tn tn vss 5f
cwc_bbp bbp vss 8f
cwc_bbn bbn vss 8f
cwc_lop lop_g vss 6f
cwc_lon lon_g vss 6f
cwc_vbp2 vb_p2 vss 5f
.ends
