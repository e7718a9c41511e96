* output common-mode loop

.subckt cm_loop bbp bbn vcm_ref vb_p2 vb_tail vdd vss

* sense divider, 0.8 of the output common mode
* The division puts the pair's tail between the tail device's saturation voltage and
* the 0.4 to 0.9 V that the bleed-2 gates need with the LO running.
* Its source resistance and the pair's gates make a pole near the loop's crossover,
* so the resistors are kept short.
XRS1 bbp cms vss sky130_fd_pr__res_high_po w=0.35 l=30
XRS2 bbn cms vss sky130_fd_pr__res_high_po w=0.35 l=30
XRS3 cms cmd vss sky130_fd_pr__res_high_po w=0.35 l=30
XRS4 cmd vss vss sky130_fd_pr__res_high_po w=0.35 l=30

* reference divider, same ratio
* Long resistors keep its current, which comes through the reference string, near 3 uA.
XRR1 vcm_ref refs vss sky130_fd_pr__res_high_po w=0.35 l=180
XRR2 vcm_ref refs vss sky130_fd_pr__res_high_po w=0.35 l=180
XRR3 refs refd vss sky130_fd_pr__res_high_po w=0.35 l=180
XRR4 refd vss vss sky130_fd_pr__res_high_po w=0.35 l=180

* input pair, sense on the mirror diode side
* wide for weak inversion, so that the tail stays in saturation at ss and -40 C
* L = 1 for the output resistance that the loop gain needs with low poly at ss and -40 C
* output common mode up raises vb_p2, which cuts bleed 2
XI1 mir cms tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=1.16 as=2.32 pd=9.29 ps=18.58 m=4 mult=4
XI2 vb_p2 refs tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=1.16 as=2.32 pd=9.29 ps=18.58 m=4 mult=4

* tail, 40 uA mirrored from the reference diode
* Without LO, bleed 2 can be cut off (ss_cold), so the loop may start saturated. 40 uA
* slews vb_p2 into range within the 35 ns that the benches leave after the LO starts.
XT tail vb_tail vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror load, 40/1
* The width keeps the mirror node high enough for the sense device at ss and -40 C.
XM1 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=8 mult=8
XM2 vb_p2 mir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=8 mult=8

* dominant pole, to vdd like the bleed-2 sources
XCC vb_p2 vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24
.ends
