* RF input ladder and degeneration coils

* The ladder is a third-order 0.1 dB Chebyshev bandpass per side (series, shunt, series)
* from 50 Ohm, designed over 3.05 to 4.95 GHz so that the MIM corners keep S11 over
* 3.168 to 4.752 GHz. Its last series section is the driver's own input:
* Lg and Ls with C_T (Cgs and a gate-source MIM), whose real part gm*Ls/C_T is the load
* resistor of the prototype. There is no resistor at the gate, so the gate sees the passive
* voltage gain 1/(omega*C_T*50 Ohm) of the matched series resonator.
* Every coil carries its Q = 10 series R at 3.96 GHz.

.subckt rf_match rfp rfn gp gn sp sn vg_rf vss

* port series resonator, 4.32 nH and 0.388 pF
l1p rfp l1p_r 4.32n
r1p l1p_r l1p_c 10.75
xc1p l1p_c ap sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
l1n rfn l1n_r 4.32n
r1n l1n_r l1n_c 10.75
xc1n l1n_c an sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8

* shunt resonator, 0.873 nH and 1.92 pF
* The coil returns to vg_rf and carries the gate bias through Lg.
l2p ap l2p_r 0.873n
r2p l2p_r vg_rf 2.17
xc2p ap vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
l2n an l2n_r 0.873n
r2n l2n_r vg_rf 2.17
xc2n an vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* gate coil of the driver's series resonator
lgp ap lgp_r 2.62n
rgp lgp_r gp 6.52
lgn an lgn_r 2.62n
rgn lgn_r gn 6.52

* gate-source MIM, C_T near 0.388 pF with the driver's Cgs
xcgsp gp sp sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xcgsn gn sn sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2

* vg_rf decoupling, 2 pF
* The differential signal cancels at vg_rf, so the cap only has to hold common mode.
xcdec vg_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* degeneration, 1.7 nH per side
* gm*Ls/C_T and the coil losses make the 50 Ohm load of the prototype
lsp sp lsp_r 1.7n
rsp lsp_r vss 4.23
lsn sn lsn_r 1.7n
rsn lsn_r vss 4.23
.ends
