* LO gain and limiting stage, one phase

* The limiter drives a tank of an 18 nH coil (off the core, Q = 10 at 3.96 GHz),
* a res_high_po in parallel and the lo_coupling load. The pair does not switch
* fully at 4 GHz, so the swing follows the chain's gain as well as the tail.
.subckt lo_limiter inp inn outp outn vb_gain vb_tail iref vdd vss

* gate bias from the shared divider
xbp inp vb_gain vss sky130_fd_pr__res_high_po w=0.35 l=20
xbn inn vb_gain vss sky130_fd_pr__res_high_po w=0.35 l=20

* gain stage
xg1 gain_n inp gain_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
xg2 gain_p inn gain_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
xrload_top vdd gain_top vss sky130_fd_pr__res_high_po w=1.41 l=1.5
xrload_p gain_top gain_p vss sky130_fd_pr__res_high_po w=1.41 l=4
xrload_n gain_top gain_n vss sky130_fd_pr__res_high_po w=1.41 l=4

* gain stage tail, 250 uA mirrored and about 130 uA through a resistor
* The resistor part rises with a low threshold and falls with a high one, which
* holds the gain of the chain at ff and 85 C, where the limiter's gm is lowest.
xgt gain_source iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=10 mult=10
xgr gain_source vss vss sky130_fd_pr__res_high_po w=1.41 l=11

* limiter pair
xl1 outn gain_p source vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=4 mult=4
xl2 outp gain_n source vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=4 mult=4

* limiter tail, about 0.18 V across 140 Ohm
xlt source vb_tail tail vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.25 nf=1 ad=1.0875 as=2.175 pd=8.08 ps=16.16 m=32 mult=32
xrt tail vss vss sky130_fd_pr__res_high_po w=5.73 l=1.2

* tank, Q = 10 coils at 3.96 GHz
lp vdd lp_r 18n
rlp lp_r outp 44.8
ln vdd ln_r 18n
rln ln_r outn 44.8
xrp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=2.5
xrn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=2.5
.ends
