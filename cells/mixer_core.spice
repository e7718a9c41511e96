* mixer core

* Every multi-finger device is written as m copies of one finger, as the
* extracted layout gives it, because the kit's models take their size bin
* and corner shift from the whole width when nf is above one.

.subckt mixer_core gp gn sp sn dp dn tp tn lop_g lon_g bbp bbn vb_p1 vb_p2 vb_dac
+ c5 c4 c3 c2 c1 c0 cb5 cb4 cb3 cb2 cb1 cb0 ch cbh vdd vss

* driver pair, 20 fingers of 3 um
* 2.4 mA at Vgs near 0.93 V, gate capacitance near 47 fF in the last ladder shunt
XD1 dp gp sp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.435 as=0.4785 pd=3.29 ps=3.619 m=20 mult=20
XD2 dn gn sn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.435 as=0.4785 pd=3.29 ps=3.619 m=20 mult=20

* bleed 1, two thirds of the driver current
* short L keeps the drain capacitance low, its poor output resistance sits behind the tail coil
XB1 dp vb_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.319 pd=2.29 ps=2.519 m=20 mult=20
XB2 dn vb_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.319 pd=2.29 ps=2.519 m=20 mult=20

* switching quad, drains on the inner strips
* 16 um each, sized against the 60 fF quad-side tail budget
* quad-side tail per side at tt: 2 x (8.7 fF Cgs + 1.7 fF source junction) + 14 fF drawn wiring = 35 fF
XQ1 bbp lop_g tp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.87 pd=4.29 ps=6.435 m=4 mult=4
XQ2 bbn lon_g tp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.87 pd=4.29 ps=6.435 m=4 mult=4
XQ3 bbn lop_g tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.87 pd=4.29 ps=6.435 m=4 mult=4
XQ4 bbp lon_g tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.87 pd=4.29 ps=6.435 m=4 mult=4

* bleed 2, gates from cm_loop
* L = 0.25 gives an output resistance near 20 kOhm
* sized for 0.3 mA with the LO running, when the lifted quad tail adds near 0.2 mA of quad current
XB3 bbp vb_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=0.725 as=0.90625 pd=5.29 ps=6.6125 m=8 mult=8
XB4 bbn vb_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=0.725 as=0.90625 pd=5.29 ps=6.6125 m=8 mult=8

* trim DACs, side P on the complement bits
xdacp bbp vb_dac cb5 cb4 cb3 cb2 cb1 cb0 cbh vdd trim_dac
xdacn bbn vb_dac c5 c4 c3 c2 c1 c0 ch vdd trim_dac

* loads, 624 Ohm
* two parallel segments each, drawn common-centroid between dummies
XRL1 vdd bbp vss sky130_fd_pr__res_high_po w=2.85 l=9.69 m=2 mult=2
XRL2 vdd bbn vss sky130_fd_pr__res_high_po w=2.85 l=9.69 m=2 mult=2
.ends
