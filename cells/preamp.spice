* Offset comparator preamplifier

.subckt preamp fp fn pp pn vb_tail vdd vss

* input pair, W*L = 30 um^2 each for about 0.75 mV offset sigma
* Each device drives the opposite output, so pp rises with fp.
xinp pn fp tail vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=31.74 ps=63.48
xinn pp fn tail vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=31.74 ps=63.48

* tail, 120 uA from vb_tail at 5 uA per um
xtail tail vb_tail vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=2.61 as=4.35 pd=28.44 ps=38.52

* loads, 7.5 kOhm for a gain near 7 with 0.45 V drop and a pole near 300 MHz
xrlp vdd pp vss sky130_fd_pr__res_high_po w=1.41 l=31.3
xrln vdd pn vss sky130_fd_pr__res_high_po w=1.41 l=31.3
.ends
