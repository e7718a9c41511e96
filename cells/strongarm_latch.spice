* StrongARM latch with SR hold

.subckt strongarm_latch pp pn clk_b comp vdd vss

* clocked tail
xtail tail clk_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2

* input pair, L = 0.3 for matching, its offset is divided by the preamp gain
* outa falls first when pp is above pn.
xinp xa pp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 ad=0.58 as=0.87 pd=4.58 ps=6.87 m=4 mult=4
xinn xb pn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 ad=0.58 as=0.87 pd=4.58 ps=6.87 m=4 mult=4

* cross-coupled pair, two fingers a device
* Their mismatch set more of the comparator offset than the input pair's.
xna outa outb xa vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xnb outb outa xb vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xpa outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xpb outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2

* reset to vdd while clk_b is low
* The inner nodes are reset too, so no charge is left from the last decision.
xra outa clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb outb clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrxa xa clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrxb xb clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverters
* They give both StrongARM outputs the same load whatever state the SR latch holds.
* Loading outa and outb with the SR gates themselves gave 2.5 mV of hysteresis.
xiap seta outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xian seta outa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xibp setb outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xibn setb outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR latch of two NOR2, holds comp while both set lines sit low in reset
* comp = nor(setb, compb), compb = nor(seta, comp)
xsp1 sp1 setb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 comp compb sp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 comp setb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsn2 comp compb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrp1 rp1 seta vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp2 compb comp rp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1 compb seta vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrn2 compb comp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
