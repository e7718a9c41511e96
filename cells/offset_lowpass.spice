* Offset comparator lowpass

.subckt offset_lowpass bbp bbn fp fn vss

* series arms, 1.66 kOhm each
* The preamp input, about 360 fF per side behind its cascodes, is most of
* the capacitance, so the pole sits near 250 MHz at tt and 200 MHz at ff with
* high passives. Shorter arms would settle faster but load bbp and bbn, which
* lowers the baseband pole.
xrp bbp fp vss sky130_fd_pr__res_high_po w=1.41 l=6
xrn bbn fn vss sky130_fd_pr__res_high_po w=1.41 l=6

* differential MIM, 9 fF, counts twice for the difference
xcd fp fn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
