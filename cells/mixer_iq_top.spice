* majorband-mixer I/Q pair

.include code_drivers.spice
.include strobe_chain.spice
.include lo_buffer.spice

.subckt mixer_iq_top rfp rfn lop lon bbip bbin bbqp bbqn iref clk comp_i comp_q
+ codei5 codei4 codei3 codei2 codei1 codei0 halfi
+ codeq5 codeq4 codeq3 codeq2 codeq1 codeq0 halfq vdd vss
xlobuf lop lon loip loin loqp loqn iref vdd vss lo_buffer
xpair rfp rfn loip loin loqp loqn bbip bbin bbqp bbqn iref clk comp_i comp_q
+ codei5 codei4 codei3 codei2 codei1 codei0 halfi
+ codeq5 codeq4 codeq3 codeq2 codeq1 codeq0 halfq vdd vss mixer_iq_pair
.ends

* The LO drive bench feeds the pair apart from lo_buffer at this level.
.subckt mixer_iq_pair rfp rfn loip loin loqp loqn bbip bbin bbqp bbqn iref clk comp_i comp_q
+ codei5 codei4 codei3 codei2 codei1 codei0 halfi
+ codeq5 codeq4 codeq3 codeq2 codeq1 codeq0 halfq vdd vss

* bias
xbias iref vg_rf vb_p1 vb_dac vlo_cm vcm_ref vdd vss bias_mirror

* RF input, both drivers on one ladder
xmatch rfp rfn gp gn sp sn vg_rf vss rf_match_iq

* I path
xcoils_i dpi dni tpi tni vss tail_coils
xlo_i loip loin lop_gi lon_gi vlo_cm vss lo_coupling
xcore_i gp gn sp sn dpi dni tpi tni lop_gi lon_gi bbip bbin vb_p1 vb_p2i vb_dac
+ ci5 ci4 ci3 ci2 ci1 ci0 cbi5 cbi4 cbi3 cbi2 cbi1 cbi0 chi cbhi vdd vss mixer_core
xcm_i bbip bbin vcm_ref vb_p2i iref vdd vss cm_loop

* Q path
xcoils_q dpq dnq tpq tnq vss tail_coils
xlo_q loqp loqn lop_gq lon_gq vlo_cm vss lo_coupling
xcore_q gp gn sp sn dpq dnq tpq tnq lop_gq lon_gq bbqp bbqn vb_p1 vb_p2q vb_dac
+ cq5 cq4 cq3 cq2 cq1 cq0 cbq5 cbq4 cbq3 cbq2 cbq1 cbq0 chq cbhq vdd vss mixer_core
xcm_q bbqp bbqn vcm_ref vb_p2q iref vdd vss cm_loop

* offset comparators
xlp_i bbip bbin fpi fni vss offset_lowpass
xpre_i fpi fni ppi pni iref vdd vss preamp
xlatch_i ppi pni strobe comp_qi vdd vss strongarm_latch
xlp_q bbqp bbqn fpq fnq vss offset_lowpass
xpre_q fpq fnq ppq pnq iref vdd vss preamp
xlatch_q ppq pnq strobe comp_qq vdd vss strongarm_latch

* code drivers
xcodes_i codei5 codei4 codei3 codei2 codei1 codei0 halfi ci5 ci4 ci3 ci2 ci1 ci0 chi
+ cbi5 cbi4 cbi3 cbi2 cbi1 cbi0 cbhi vdd vss code_drivers
xcodes_q codeq5 codeq4 codeq3 codeq2 codeq1 codeq0 halfq cq5 cq4 cq3 cq2 cq1 cq0 chq
+ cbq5 cbq4 cbq3 cbq2 cbq1 cbq0 cbhq vdd vss code_drivers

* one strobe for both latches
xstrobe clk strobe vdd vss strobe_chain

* comparator output drivers
xcompbuf_i comp_qi vss vss vdd vdd comp_i sky130_fd_sc_hd__buf_2
xcompbuf_q comp_qq vss vss vdd vdd comp_q sky130_fd_sc_hd__buf_2

* wire estimates between blocks
* The shared gate and source nets run to both cores.
cw_gp gp vss 20f
cw_gn gn vss 20f
cw_sp sp vss 10f
cw_sn sn vss 10f
cw_bbip bbip vss 15f
cw_bbin bbin vss 15f
cw_bbqp bbqp vss 15f
cw_bbqn bbqn vss 15f
cw_lopi lop_gi vss 8f
cw_loni lon_gi vss 8f
cw_lopq lop_gq vss 8f
cw_lonq lon_gq vss 8f
cw_fpi fpi vss 5f
cw_fni fni vss 5f
cw_fpq fpq vss 5f
cw_fnq fnq vss 5f
cw_ppi ppi vss 5f
cw_pni pni vss 5f
cw_ppq ppq vss 5f
cw_pnq pnq vss 5f
cw_strobe strobe vss 15f
cw_dpi dpi vss 5f
cw_dni dni vss 5f
cw_dpq dpq vss 5f
cw_dnq dnq vss 5f
cw_tpi tpi vss 5f
cw_tni tni vss 5f
cw_tpq tpq vss 5f
cw_tnq tnq vss 5f
.ends
