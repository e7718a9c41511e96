* run at tt, made up for the noise grouping tests
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include noise_cells.spice
.subckt mixer_top rfp rfn bbp bbn vdd vss
xpath rfp rfn bbp bbn vb_p2 vdd vss mixer_path
xcm bbp bbn vb_p2 vdd vss cm_loop
.ends
.subckt mixer_path rfp rfn bbp bbn vb_p2 vdd vss
xmatch rfp rfn gp gn vg_rf vss rf_match
xcore gp gn bbp bbn lop_g lon_g vb_p1 vb_p2 vb_dac c5 cb5 vdd vss mixer_core
xbuf5 code5 vss vss vdd vdd c5 sky130_fd_sc_hd__buf_1
xcodes code4 c4 vdd vss code_drivers
xmatch2 rfp rfn gp gn vg_rf vss rf_match_iq
xlobuf lop_g lon_g vdd vss lo_buffer
.ends
.subckt lo_buffer lop lon vdd vss
r1 lop lon 1k
.ends
.subckt code_drivers code4 c4 vdd vss
xbuf4 code4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_1
.ends
.subckt rf_match_iq rfp rfn gp gn vg_rf vss
r1p rfp gp 10
.ends
vdd vdd 0 {vdd}
rsrc rfp_s rfp 50 noisy=0
xdut rfp rfn bbp bbn vdd 0 mixer_top
.control
noise v(bbp,bbn) vrf lin 1 132meg 132meg 1
.endc
.end
