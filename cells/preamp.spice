* Offset comparator preamplifier

.subckt preamp fp fn pp pn vb_tail vdd vss

* input pair, W*L = 60 um^2 each for about 0.55 mV offset sigma of its own
* Each device drives the opposite output, so pp rises with fp.
xinp pn fp tail vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=2.175 as=4.35 pd=15.87 ps=31.74 m=4 mult=4
xinn pp fn tail vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=2.175 as=4.35 pd=15.87 ps=31.74 m=4 mult=4

* tail, 150 uA from vb_tail at 5 uA per um
xtail tail vb_tail vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.6525 as=1.0875 pd=7.11 ps=9.63 m=5 mult=5

* loads, 6 kOhm for a gain near 6 with 0.45 V drop and a pole near 400 MHz
xrlp vdd pp vss sky130_fd_pr__res_high_po w=1.41 l=25
xrln vdd pn vss sky130_fd_pr__res_high_po w=1.41 l=25
.ends
