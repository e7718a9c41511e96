* Quad tail coils

* 3.3 nH per side, as the switching-pair coil of the source paper (section 3.4). It resonates
* with the quad-side tail capacitance well above the band, so it lifts the RF current toward
* 4.488 GHz and keeps the driver and bleed-1 drain capacitance off the quad tail.

.subckt tail_coils dp dn tp tn

* positive side, Q = 10 at 3.96 GHz
lp dp lp_r 3.3n
rp lp_r tp 8.21

* negative side
ln dn ln_r 3.3n
rn ln_r tn 8.21
.ends
