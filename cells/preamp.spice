* Offset comparator preamplifier

.subckt preamp fp fn pp pn vb_tail vdd vss

* input pair, W*L = 60 um^2 each for about 0.55 mV offset sigma of its own
* Each device drives the opposite output, so pp rises with fp.
xinp dn fp tail vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=2.175 as=4.35 pd=15.87 ps=31.74 m=4 mult=4
xinn dp fn tail vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=2.175 as=4.35 pd=15.87 ps=31.74 m=4 mult=4

* cascodes, gates on vdd
* They keep the pair's Miller capacitance off the lowpass and the latch
* kickback off fp and fn. The body effect puts their sources 0.8 V or more
* below vdd, so with balanced inputs every device here has at least 0.15 V
* more than its saturation voltage across it, at every corner and crossing.
xcn pn vdd dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
xcp pp vdd dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2

* tail, 150 uA from vb_tail at 5 uA per um
xtail tail vb_tail vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.6525 as=1.0875 pd=7.11 ps=9.63 m=5 mult=5

* loads, 6 kOhm for a gain near 8 at tt with 0.45 V drop
* The 2.85 um strips halve the load mismatch, which reached the input as
* about 0.4 mV sigma with 1.41 um strips.
xrlp vdd pp vss sky130_fd_pr__res_high_po w=2.85 l=51.7
xrln vdd pn vss sky130_fd_pr__res_high_po w=2.85 l=51.7
.ends
