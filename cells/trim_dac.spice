* trim DAC, one side

.subckt trim_dac out vb_dac d5 d4 d3 d2 d1 d0 dh vdd

* binary current units, one 4 um finger per LSB
* W/L = 4 keeps Vdsat near 0.2 V at the LSB current, for the output swing at ff_hot
XU5 s5 vb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=0.58 as=0.61625 pd=4.29 ps=4.43312 m=32 mult=32
XU4 s4 vb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.57625 m=16 mult=16
XU3 s3 vb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=0.58 as=0.725 pd=4.29 ps=4.8625 m=8 mult=8
XU2 s2 vb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=0.58 as=0.87 pd=4.29 ps=5.435 m=4 mult=4
XU1 s1 vb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=0.58 as=1.16 pd=4.29 ps=6.58 m=2 mult=2
XU0 s0 vb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=6.58 ps=6.58

* half-LSB unit, two LSB fingers in series
* It centres the residual left by the search, which keeps the last trial below the threshold.
XUH1 sh_mid vb_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=0.58 as=1.16 pd=4.29 ps=6.58
XUH2 sh vb_dac sh_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=0.58 pd=6.58 ps=4.29

* series switches, on when d is low
* the upper bits are wider so that their drop stays below 50 mV
XS5 out d5 s5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4 out d4 s4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3 out d3 s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 out d2 s2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1 out d1 s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS0 out d0 s0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSH out dh sh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
