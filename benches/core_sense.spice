* mixer_core sense copies

* Each copy sees its core device's terminal voltages, so at the corners it carries the same current and Vdsat, and in a mismatch sample its own mismatch.
* The VCVS are referenced to ground and only sense the core's nodes, so a copy
* loads no net and takes no current from vdd. Probe a copy as @m.INSTANCE.xm.MODEL[id].

* driver XD1 or XD2
.subckt core_sense_driver d g s b
edrain drain 0 d 0 1
egate gate 0 g 0 1
esource source 0 s 0 1
ebulk bulk 0 b 0 1
xm drain gate source bulk sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.319 pd=2.29 ps=2.519 m=16 mult=16
.ends

* bleed 1, XB1 or XB2
.subckt core_sense_bleed1 d g s b
edrain drain 0 d 0 1
egate gate 0 g 0 1
esource source 0 s 0 1
ebulk bulk 0 b 0 1
xm drain gate source bulk sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.319 pd=2.29 ps=2.519 m=8 mult=8
.ends

* quad switch, XQ1 to XQ4
.subckt core_sense_quad d g s b
edrain drain 0 d 0 1
egate gate 0 g 0 1
esource source 0 s 0 1
ebulk bulk 0 b 0 1
xm drain gate source bulk sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.87 pd=4.29 ps=6.435 m=6 mult=6
.ends

* bleed 2, XB3 or XB4
.subckt core_sense_bleed2 d g s b
edrain drain 0 d 0 1
egate gate 0 g 0 1
esource source 0 s 0 1
ebulk bulk 0 b 0 1
xm drain gate source bulk sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=0.725 as=0.90625 pd=5.29 ps=6.6125 m=12 mult=12
.ends

* DAC LSB unit XU0 with its switch XS0
* The unit's drain is the DAC's inner node s0, which has no port, so the unit is
* copied together with its switch and the copy settles its own s0.
.subckt core_sense_dac_unit out vb_dac d0 vdd
eout out_copy 0 out 0 1
ebias bias 0 vb_dac 0 1
ebit bit 0 d0 0 1
esupply supply 0 vdd 0 1
xm s0 bias supply supply sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=6.58 ps=6.58
xs out_copy bit s0 supply sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
