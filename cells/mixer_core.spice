* mixer core

* Every multi-finger device is written as m copies of one finger, as the
* extracted layout gives it, because the kit's models take their size bin
* and corner shift from the whole width when nf is above one.

.subckt mixer_core gp gn sp sn dp dn tp tn lop_g lon_g bbp bbn vb_p1 vb_p2 vb_dac
+ c5 c4 c3 c2 c1 c0 cb5 cb4 cb3 cb2 cb1 cb0 ch cbh vdd vss

* driver pair, 16 fingers of 2 um
* gm near 10.5 mS at 1.6 mA (tt), with Ls and the ladder's C_T, gives the 50 Ohm input
XD1 dp gp sp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.319 pd=2.29 ps=2.519 m=16 mult=16
XD2 dn gn sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.319 pd=2.29 ps=2.519 m=16 mult=16

* bleed 1, a third of the driver current, degenerated
* 0.5 mA through 390 Ohm cuts its drain noise near threefold for 0.2 V of headroom
XB1 dp vb_p1 b1p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.319 pd=2.29 ps=2.519 m=8 mult=8
XB2 dn vb_p1 b1n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.319 pd=2.29 ps=2.519 m=8 mult=8
XRB1 vdd b1p vss sky130_fd_pr__res_high_po w=2.85 l=2.2
XRB2 vdd b1n vss sky130_fd_pr__res_high_po w=2.85 l=2.2

* switching quad, drains on the inner strips
* 24 um each, for a low source impedance that lets the tail network peak
* toward 4.488 GHz, within the 60 fF quad-side tail budget
XQ1 bbp lop_g tp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.87 pd=4.29 ps=6.435 m=6 mult=6
XQ2 bbn lon_g tp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.87 pd=4.29 ps=6.435 m=6 mult=6
XQ3 bbn lop_g tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.87 pd=4.29 ps=6.435 m=6 mult=6
XQ4 bbp lon_g tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.87 pd=4.29 ps=6.435 m=6 mult=6

* bleed 2, gates from cm_loop
* L = 0.25 gives an output resistance near 20 kOhm
* 60 um keeps Vdsat low enough for 0.15 V of upward swing at ff_hot
XB3 bbp vb_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=0.725 as=0.90625 pd=5.29 ps=6.6125 m=12 mult=12
XB4 bbn vb_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=0.725 as=0.90625 pd=5.29 ps=6.6125 m=12 mult=12

* trim DACs, side P on the complement bits
xdacp bbp vb_dac cb5 cb4 cb3 cb2 cb1 cb0 cbh vdd trim_dac
xdacn bbn vb_dac c5 c4 c3 c2 c1 c0 ch vdd trim_dac

* loads, 400 Ohm
* two parallel segments each, drawn common-centroid between dummies
XRL1 vdd bbp vss sky130_fd_pr__res_high_po w=2.85 l=6.2 m=2 mult=2
XRL2 vdd bbn vss sky130_fd_pr__res_high_po w=2.85 l=6.2 m=2 mult=2
.ends
