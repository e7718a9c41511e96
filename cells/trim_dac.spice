* trim DAC, one side

.subckt trim_dac out vb_dac d5 d4 d3 d2 d1 d0 vdd

* binary current units, one 2 um finger per LSB
* L = 1 and 2 um fingers keep Vdsat below 0.2 V at the LSB current
XU5 s5 vb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XU4 s4 vb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
XU3 s3 vb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XU2 s2 vb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XU1 s1 vb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XU0 s0 vb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* series switches, on when d is low
* the upper bits are wider so that their drop stays below 50 mV
XS5 out d5 s5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4 out d4 s4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3 out d3 s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 out d2 s2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1 out d1 s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS0 out d0 s0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
