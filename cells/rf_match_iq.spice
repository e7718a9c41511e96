* RF input ladder for the I/Q pair

* The ladder of rf_match, with its last series section resonating the gates of
* both paths' drivers. The two drivers share gate and source, so they act as
* one device of twice the gm and twice the Cgs. C_T and the series inductance
* stay those of the single input, so the prototype is unchanged, and the
* degeneration halves to keep gm*Ls/C_T at 50 Ohm. Every coil carries its
* Q = 10 series R at 3.96 GHz.

.subckt rf_match_iq rfp rfn gp gn sp sn vg_rf vss

* port series resonator, 4.32 nH and 0.388 pF
l1p rfp l1p_r 4.32n
r1p l1p_r l1p_c 10.75
xc1p l1p_c ap sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
l1n rfn l1n_r 4.32n
r1n l1n_r l1n_c 10.75
xc1n l1n_c an sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8

* shunt resonator, 0.873 nH and 1.92 pF
l2p ap l2p_r 0.873n
r2p l2p_r vg_rf 2.17
xc2p ap vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
l2n an l2n_r 0.873n
r2n l2n_r vg_rf 2.17
xc2n an vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* gate coil, the series inductance less the halved degeneration
lgp ap lgp_r 3.47n
rgp lgp_r gp 8.63
lgn an lgn_r 3.47n
rgn lgn_r gn 8.63

* gate-source MIM, C_T near 0.388 pF with two drivers' Cgs
xcgsp gp sp sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
xcgsn gn sn sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6

* vg_rf decoupling, 2 pF
xcdec vg_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* degeneration, 0.85 nH per side for twice the gm
lsp sp lsp_r 0.85n
rsp lsp_r vss 2.115
lsn sn lsn_r 0.85n
rsn lsn_r vss 2.115
.ends
