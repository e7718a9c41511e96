* LO buffer for the I/Q pair

.include lo_polyphase.spice
.include lo_limiter.spice

.subckt lo_buffer lop lon loip loin loqp loqn iref vdd vss

* input coupling
* The port sees the polyphase through 0.3 pF, about 1.2 kOhm per side at
* 4.488 GHz, so the LO reaches it nearly unloaded by the 50 Ohm source.
xcip lop poly_inp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcin lon poly_inn sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* quadrature
xpoly poly_inp poly_inn ip in qp qn vb_gain vss lo_polyphase

* gain stage bias, 0.7 of vdd
xrg1 vdd vb_gain vss sky130_fd_pr__res_high_po w=0.35 l=30
xrg2 vb_gain vss vss sky130_fd_pr__res_high_po w=0.35 l=70
xcg vb_gain vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* limiter tail reference
* The replica runs at L = 2 and the tail fingers at L = 0.25, so the tail sits
* about 0.1 V above vt at tt, and more at 85 C than at -40 C. That rise offsets
* the chain's loss of gain at 85 C, and it keeps the supply's share of the tail
* current under half.
xrt1 vdd vt vss sky130_fd_pr__res_high_po w=0.35 l=80
xrt2 vt vss vss sky130_fd_pr__res_high_po w=0.35 l=0.9
xmk vt iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=2 mult=2

* tail replica, 50 uA
xmrn pref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=2 mult=2
xmrp pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=4 mult=4
xmrs vb_tail pref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=4 mult=4
xmr vb_tail vb_tail vt vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=16.16 ps=16.16
xct vb_tail vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* one gain and limiting stage per phase
xli ip in loip loin vb_gain vb_tail iref vdd vss lo_limiter
xlq qp qn loqp loqn vb_gain vb_tail iref vdd vss lo_limiter
.ends
