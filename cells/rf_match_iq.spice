* RF input ladder for the I/Q pair

* The ladder of rf_match, with its last series section resonating the gates of
* both paths' drivers. The two drivers share gate and source, so they act as
* one device of twice the gm and twice the Cgs. C_T and the series inductance
* stay those of the single input, so the prototype is unchanged. The
* degeneration that keeps gm*Ls/C_T at 50 Ohm came out at 1.15 nH rather than
* half of 1.7 nH, because the second driver's Cgs and the shared nets' wiring
* lower gm/C_T (S11 sweep at tt, -11.3 dB worst). Every coil carries its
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

* gate coil, the series inductance less the degeneration
lgp ap lgp_r 3.17n
rgp lgp_r gp 7.88
lgn an lgn_r 3.17n
rgn lgn_r gn 7.88

* gate-source MIM, C_T near 0.388 pF with two drivers' Cgs
xcgsp gp sp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xcgsn gn sn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* vg_rf decoupling, 2 pF
xcdec vg_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* degeneration, 1.15 nH per side
lsp sp lsp_r 1.15n
rsp lsp_r vss 2.86
lsn sn lsn_r 1.15n
rsn lsn_r vss 2.86
.ends
