* Quad tail network

* A coil per side, as the switching-pair coil of the source paper (section 3.4), with a MIM
* at the driver drain. With the tails held, the coil resonates with the drain-side
* capacitance near 5.2 GHz, so the RF current reaching the quad rises toward 4.488 GHz, and
* the driver and bleed-1 drain capacitance stay off the quad tail. The MIM is kept small so
* that its high corner does not pull the resonance toward the top band.

.subckt tail_coils dp dn tp tn vss

* positive side, Q = 10 at 3.96 GHz
lp dp lp_r 7.5n
rp lp_r tp 18.6
xcp dp vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* negative side
ln dn ln_r 7.5n
rn ln_r tn 18.6
xcn dn vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
.ends
