* Offset comparator lowpass

.subckt offset_lowpass bbp bbn fp fn vss

* series arms, 1.5 kOhm each
* The preamp input, about 460 fF per side with its Miller part, is most of the capacitance,
* so the pole sits near 205 MHz at tt and moves with the input pair's bias.
xrp bbp fp vss sky130_fd_pr__res_high_po w=1.41 l=6
xrn bbn fn vss sky130_fd_pr__res_high_po w=1.41 l=6

* differential MIM, 9 fF, counts twice for the difference
xcd fp fn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
