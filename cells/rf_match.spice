* RF input ladder and degeneration coils

* The ladder is a third-order Chebyshev bandpass per side (shunt, series, shunt) from 50 Ohm
* into 50 Ohm, and its last shunt resonator is the driver's gate node. A res_high_po from the
* gate to vg_rf terminates it, so the gate sees about the available amplitude in every band and
* the driver's transconductance is set by Ls, not by an omega_T*Ls match that would give tens of mS.
* The termination takes half the available power, which costs at least 3 dB of noise figure.
* With the quad held switched the ladder and termination give about 9% of the output noise at tt.
* Values were tuned for S11 with the caps and resistors at both passive corners, with the
* driver's own Cgs and the gate wire estimate in place. Every coil carries its Q = 10 series R.

.subckt rf_match rfp rfn gp gn sp sn vg_rf vss

* port shunt resonator, 0.944 nH and 1.77 pF
l1p rfp l1p_r 0.944n
r1p l1p_r vss 2.35
l1n rfn l1n_r 0.944n
r1n l1n_r vss 2.35
xc1p rfp vss sky130_fd_pr__cap_mim_m3_1 w=29.63 l=29.63
xc1n rfn vss sky130_fd_pr__cap_mim_m3_1 w=29.63 l=29.63

* series resonator, 4.93 nH and 0.342 pF, which also blocks the gate DC
l2p rfp l2p_r 4.93n
r2p l2p_r l2p_c 12.27
xc2p l2p_c gp sky130_fd_pr__cap_mim_m3_1 w=12.92 l=12.92
l2n rfn l2n_r 4.93n
r2n l2n_r l2n_c 12.27
xc2n l2n_c gn sky130_fd_pr__cap_mim_m3_1 w=12.92 l=12.92

* gate shunt resonator, 0.711 nH and 2.25 pF with the driver Cgs
* The coil returns to vg_rf so that it carries the gate bias.
l3p gp l3p_r 0.711n
r3p l3p_r vg_rf 1.77
l3n gn l3n_r 0.711n
r3n l3n_r vg_rf 1.77
xc3p gp vss sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3
xc3n gn vss sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3

* gate termination, 58.5 Ohm per side as two w=5.73 strips
* It is above 50 Ohm because the degenerated driver input and the coil losses sit in parallel.
xr4p gp vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=0.78
xr5p gp vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=0.78
xr4n gn vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=0.78
xr5n gn vg_rf vss sky130_fd_pr__res_high_po w=5.73 l=0.78

* vg_rf decoupling, 2 pF
* The differential signal cancels at vg_rf, so the cap only has to hold common mode.
xcdec vg_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* degeneration, 1.3 nH per side, for about 9 mS from the available amplitude
lsp sp lsp_r 1.3n
rsp lsp_r vss 3.23
lsn sn lsn_r 1.3n
rsn lsn_r vss 3.23
.ends
