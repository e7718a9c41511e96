* mixer_core trim span with the LO running

.include cells/bias_mirror.spice
.include cells/rf_match.spice
.include cells/tail_coils.spice
.include cells/lo_coupling.spice
.include cells/mixer_core.spice
.include cells/trim_dac.spice
.include cells/cm_loop.spice
.include benches/bench_iref.spice

.param code_level=0

* apply the supply and reference current
vdd vdd 0 {vdd}
xiref iref vdd bench_iref

* wire the analog blocks as mixer_path and mixer_top do
xbias iref vg_rf vb_p1 vb_dac vlo_cm vcm_ref vdd 0 bias_mirror
xmatch rfp rfn gp gn sp sn vg_rf 0 rf_match
xcoils dp dn tp tn 0 tail_coils
xlo lop lon lop_g lon_g vlo_cm 0 lo_coupling
xcore gp gn sp sn dp dn tp tn lop_g lon_g bbp bbn vb_p1 vb_p2 vb_dac
+ c5 c4 c3 c2 c1 c0 cb5 cb4 cb3 cb2 cb1 cb0 ch cbh vdd 0 mixer_core
xcm bbp bbn vcm_ref vb_p2 iref vdd 0 cm_loop

* mixer_top's wire estimates on these nets
cw_bbp bbp 0 15f
cw_bbn bbn 0 15f
cw_gp gp 0 10f
cw_gn gn 0 10f
cw_lop lop_g 0 8f
cw_lon lon_g 0 8f
cw_dp dp 0 5f
cw_dn dn 0 5f
cw_tp tp 0 5f
cw_tn tn 0 5f

* terminate the RF port, 100 Ohm balun
rrfp rfp 0 50
rrfn rfn 0 50

* drive the LO, 0.4 V peak per side through 50 Ohm
vlop lop_s 0 sin(0 0.4 3.96g 0 0 0)
vlon lon_s 0 sin(0 0.4 3.96g 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* drive every code line at code_level, complements at vdd less it
vc5 c5_s 0 {code_level*vdd}
vc4 c4_s 0 {code_level*vdd}
vc3 c3_s 0 {code_level*vdd}
vc2 c2_s 0 {code_level*vdd}
vc1 c1_s 0 {code_level*vdd}
vc0 c0_s 0 {code_level*vdd}
rc5 c5_s c5 50
rc4 c4_s c4 50
rc3 c3_s c3 50
rc2 c2_s c2 50
rc1 c1_s c1 50
rc0 c0_s c0 50

* hold the half bit off
vch ch_s 0 0
vcbh cbh_s 0 {vdd}
rch ch_s ch 50
rcbh cbh_s cbh 50
vcb5 cb5_s 0 {(1 - code_level)*vdd}
vcb4 cb4_s 0 {(1 - code_level)*vdd}
vcb3 cb3_s 0 {(1 - code_level)*vdd}
vcb2 cb2_s 0 {(1 - code_level)*vdd}
vcb1 cb1_s 0 {(1 - code_level)*vdd}
vcb0 cb0_s 0 {(1 - code_level)*vdd}
rcb5 cb5_s cb5 50
rcb4 cb4_s cb4 50
rcb3 cb3_s cb3 50
rcb2 cb2_s cb2 50
rcb1 cb1_s cb1 50
rcb0 cb0_s cb0 50

* load the outputs
cbp bbp 0 0.5p
cbn bbn 0 0.5p

.control
set num_threads=1

* average over 40 LO periods after settling
let t_end = 50e-9
let t_start = t_end - 40/3.96e9

* run code 0
echo "core_trim: code 0"
save bbp bbn
tran 5p $&t_end 0 5p
meas tran cm_p_low avg v(bbp) from=$&t_start to=$&t_end
meas tran cm_n_low avg v(bbn) from=$&t_start to=$&t_end
let diff_low = cm_p_low - cm_n_low
let vcm_low = (cm_p_low + cm_n_low)/2
set diff_low = "$&diff_low"
set vcm_low = "$&vcm_low"

* run code 63
echo "core_trim: code 63"
alterparam code_level=1
reset
tran 5p $&t_end 0 5p
meas tran cm_p_high avg v(bbp) from=$&t_start to=$&t_end
meas tran cm_n_high avg v(bbn) from=$&t_start to=$&t_end
let diff_high = cm_p_high - cm_n_high
let vcm_high = (cm_p_high + cm_n_high)/2
let diff_low = $diff_low

* report the figures in mV
let span = 1000*(diff_high - diff_low)/2
let diff_low_mv = 1000*diff_low
let diff_high_mv = 1000*diff_high
echo "diff_code0_mv = $&diff_low_mv"
echo "diff_code63_mv = $&diff_high_mv"
echo "vcm_out_code0 = $vcm_low"
echo "vcm_out_code63 = $&vcm_high"
echo "span_mv = $&span"
.endc

.end
