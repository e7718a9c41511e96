* LO quadrature polyphase

* Two RC stages with poles near 3.0 and 5.1 GHz, staggered wide enough that
* the resistor and MIM corners, together about 25% on RC, keep the band
* inside the pair. The differential LO drives phases 0 and 180 and the other
* two inputs share mid, which sits at an AC ground by symmetry. The first stage
* then splits the input into an RC and a CR branch, whose outputs are 90 degrees
* apart at every frequency, and the residual of the notch appears mostly as an
* amplitude difference. The limiters only partly limit, so that difference
* reaches the quad gates. qp lags ip.
.subckt lo_polyphase inp inn ip in qp qn mid vss

* first stage, 1.99 kOhm and 27 fF
xr1a inp a0 vss sky130_fd_pr__res_high_po w=1.41 l=7.43
xr1b mid a1 vss sky130_fd_pr__res_high_po w=1.41 l=7.43
xr1c inn a2 vss sky130_fd_pr__res_high_po w=1.41 l=7.43
xr1d mid a3 vss sky130_fd_pr__res_high_po w=1.41 l=7.43
xc1a inp a1 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xc1b mid a2 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xc1c inn a3 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xc1d mid a0 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52

* second stage, 1.99 kOhm and 16 fF
xr2a a0 ip vss sky130_fd_pr__res_high_po w=1.41 l=7.43
xr2b a1 qn vss sky130_fd_pr__res_high_po w=1.41 l=7.43
xr2c a2 in vss sky130_fd_pr__res_high_po w=1.41 l=7.43
xr2d a3 qp vss sky130_fd_pr__res_high_po w=1.41 l=7.43
xc2a a0 qn sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xc2b a1 in sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xc2c a2 qp sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xc2d a3 ip sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
.ends
