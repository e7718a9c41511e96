* common-mode loop gain and step response

* Break the loop at vb_p2 between the two levels of mixer_top.

.param inject=1
.param lo_shift=0
.param lo_amp=0.4
.param ref_step=0
.param replica_step=0

.include cells/mixer_top.spice
.include benches/bench_iref.spice
.include benches/core_sense.spice

* apply the supply and reference current
vdd vdd 0 {vdd}
xiref iref vdd bench_iref

xpath rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half
+ vb_p2_core vcm_ref vdd 0 mixer_path

* half-LSB trim bit held low through 50 Ohm
rhalf half 0 50
xcm bbp bbn vcm_loop vb_p2_amp iref vdd 0 cm_loop

* copy the probed core devices from the core's ports
xsense_driver xpath.dp xpath.gp xpath.sp 0 core_sense_driver
xsense_bleed1 xpath.dp xpath.vb_p1 xpath.xcore.b1p vdd core_sense_bleed1
xsense_quad bbp xpath.lop_g xpath.tp 0 core_sense_quad
xsense_bleed2p bbp vb_p2_core vdd vdd core_sense_bleed2
xsense_dac_unit bbn xpath.vb_dac xpath.c0 vdd core_sense_dac_unit

* break the loop with Tian's voltage and current probes
vprobe vb_p2_amp vb_p2_core dc 0 ac {inject}
iprobe 0 vb_p2_amp dc 0 ac {1-inject}

* Pull the quad gates from the bench, so that the .ac operating point has
* the quad tail that the running LO gives. The pull is open in transients.
.param hold=0
vshift qs_s xpath.vlo_cm dc {lo_shift}
rshp qs_s xpath.lop_g {1k + (1 - hold)*1e12}
rshn qs_s xpath.lon_g {1k + (1 - hold)*1e12}

* step the reference for the common-mode step response
vstep vcm_loop vcm_ref dc 0 pulse(0 {ref_step} 45n 100p 100p 1 1)

* step the current into the driver gate bias, for the replica loop
ireplica 0 xpath.vg_rf dc 0 pulse(0 {replica_step} 5n 100p 100p 1 1)

* terminate the RF port, 100 Ohm balun
rrfp rfp 0 50
rrfn rfn 0 50

* drive the LO, 0.4 V peak per side through 50 Ohm
vlop lop_s 0 sin(0 {lo_amp} 3.96g 0 0 0)
vlon lon_s 0 sin(0 {lo_amp} 3.96g 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* run the calibration clock through 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clk_s clk 50

* hold the code pins at 100000
vc5 c5_s 0 {vdd}
vc4 c4_s 0 0
vc3 c3_s 0 0
vc2 c2_s 0 0
vc1 c1_s 0 0
vc0 c0_s 0 0
rc5 c5_s code5 50
rc4 c4_s code4 50
rc3 c3_s code3 50
rc2 c2_s code2 50
rc1 c1_s code1 50
rc0 c0_s code0 50

* load the outputs
cbp bbp 0 0.5p
cbn bbn 0 0.5p

.control
set num_threads=1
let period = 1/3.96e9
let tstep = period/50
set tstep = "$&tstep"

* measure the LO-driven operating point
* The loop starts saturated without LO, so the first 35 ns are left to settle.
echo "stability: transient with the LO running"
alterparam ref_step=0.02
reset
save bbp bbn iref vdd xpath.tp @m.xsense_bleed2p.xm.msky130_fd_pr__pfet_01v8[id]
save @m.xsense_driver.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsense_driver.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsense_bleed1.xm.msky130_fd_pr__pfet_01v8[vds] @m.xsense_bleed1.xm.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xsense_quad.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsense_quad.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsense_bleed2p.xm.msky130_fd_pr__pfet_01v8[vds] @m.xsense_bleed2p.xm.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xsense_dac_unit.xm.msky130_fd_pr__pfet_01v8[vds] @m.xsense_dac_unit.xm.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcm.xi1.msky130_fd_pr__nfet_01v8[vds] @m.xcm.xi1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcm.xi2.msky130_fd_pr__nfet_01v8[vds] @m.xcm.xi2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcm.xt.msky130_fd_pr__nfet_01v8[vds] @m.xcm.xt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcm.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xcm.xm1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcm.xm2.msky130_fd_pr__pfet_01v8[vds] @m.xcm.xm2.msky130_fd_pr__pfet_01v8[vdsat]
tran $tstep 70n 0 $tstep
let t_a = 45e-9 - 40*period
meas tran tail_lo avg v(xpath.tp) from=$&t_a to=45n
meas tran bleed_lo avg @m.xsense_bleed2p.xm.msky130_fd_pr__pfet_01v8[id] from=$&t_a to=45n
meas tran iref_avg avg v(iref) from=$&t_a to=45n
meas tran vdd_avg avg v(vdd) from=$&t_a to=45n
let iref_headroom_v = vdd_avg - iref_avg
echo "v_iref = $&iref_avg"
echo "iref_headroom_v = $&iref_headroom_v"
* report saturation margins, mean |Vds| less |Vdsat| over the window
* The quad (third) is left out of the minimum: over the LO period each switch spends
* part of the time off and part in triode near the LO peak.
set sat_names = ( sat_driver_mv sat_bleed1_mv sat_quad_mv sat_bleed2_mv sat_dac_unit_mv sat_cm_pair_sense_mv
+ sat_cm_pair_out_mv sat_cm_tail_mv sat_cm_mirror_diode_mv sat_cm_mirror_out_mv )
set sat_paths = ( m.xsense_driver.xm.msky130_fd_pr__nfet_01v8 m.xsense_bleed1.xm.msky130_fd_pr__pfet_01v8 m.xsense_quad.xm.msky130_fd_pr__nfet_01v8 m.xsense_bleed2p.xm.msky130_fd_pr__pfet_01v8 m.xsense_dac_unit.xm.msky130_fd_pr__pfet_01v8 m.xcm.xi1.msky130_fd_pr__nfet_01v8 m.xcm.xi2.msky130_fd_pr__nfet_01v8 m.xcm.xt.msky130_fd_pr__nfet_01v8 m.xcm.xm1.msky130_fd_pr__pfet_01v8 m.xcm.xm2.msky130_fd_pr__pfet_01v8 )
let k = 0
let sat_min_mv = 1e3
foreach name $sat_names
  let k = k + 1
  set path = $sat_paths[$&k]
  let sat_gap = abs(@{$path}[vds]) - abs(@{$path}[vdsat])
  meas tran sat_mean avg sat_gap from=$&t_a to=45n
  let margin = 1000*sat_mean
  echo "$name = $&margin"
  if k <> 3
    let sat_min_mv = min(sat_min_mv, margin)
  end
end
echo "sat_min_mv = $&sat_min_mv"
set tail_lo = "$&tail_lo"
set bleed_lo = "$&bleed_lo"

* step response, averaged over one LO period a window
linearize bbp bbn
let cm = (v(bbp) + v(bbn))/2
let per = 50
let n_step = floor(45e-9/tstep)
let cm_before = mean(cm[n_step - 40*per, n_step - 1])
let cm_end = mean(cm[length(cm) - 20*per, length(cm) - 1])
let cm_peak = cm_before
let k = 0
while k < 80
  let w = mean(cm[n_step + k*per, n_step + (k + 1)*per - 1])
  if w > cm_peak
    let cm_peak = w
  end
  let k = k + 1
end
let overshoot = 100*(cm_peak - cm_end)/(cm_end - cm_before)
let cm_rise = 1000*(cm_end - cm_before)
set vcm_lo = "$&cm_before"
set overshoot = "$&overshoot"
set cm_rise = "$&cm_rise"

* loop gain at the plain operating point, no LO
* step the replica loop without LO, 20 uA into vg_rf
* The overshoot is taken on means over 100 ps, so that the ladder's own ring at
* the band centres does not count.
echo "stability: replica step response"
alterparam ref_step=0
alterparam lo_amp=0
alterparam replica_step=20u
reset
save xpath.vg_rf
tran 2p 25n 0 2p
linearize xpath.vg_rf
let vg = v(xpath.vg_rf)
let per_window = 50
let n_before = floor(5e-9/2e-12)
let vg_before = mean(vg[n_before - 500, n_before - 1])
let vg_end = mean(vg[length(vg) - 1000, length(vg) - 1])
let vg_peak = vg_before
let k = 0
while k < 100
  let w = mean(vg[n_before + k*per_window, n_before + (k + 1)*per_window - 1])
  if abs(w - vg_before) > abs(vg_peak - vg_before)
    let vg_peak = w
  end
  let k = k + 1
end
let replica_overshoot = max(0, 100*(vg_peak - vg_end)/(vg_end - vg_before))
let replica_step_mv = 1000*(vg_end - vg_before)
set replica_overshoot = "$&replica_overshoot"
set replica_step_mv = "$&replica_step_mv"
alterparam replica_step=0
alterparam lo_amp=0.4

echo "stability: loop gain without LO"
alterparam ref_step=0
alterparam lo_amp=0
alterparam inject=1
reset
ac dec 40 100k 10g
let vx1 = v(vb_p2_amp)
let iv1 = i(vprobe)
set plot_inject = "$curplot"
alterparam inject=0
reset
ac dec 40 100k 10g
let d = 2*({$plot_inject}.iv1*v(vb_p2_amp) - {$plot_inject}.vx1*i(vprobe)) + {$plot_inject}.vx1 + i(vprobe)
let loop = -1/(1-1/d)
let mag = db(loop)
let ph = 180*cph(loop)/pi
meas ac dc_gain_db find mag at=100k
set dc_plain = "$&dc_gain_db"
set loop_open = 1

* Skip the crossing when bleed 2 is cut off without LO, where the loop has no gain.
if dc_gain_db > 0
  meas ac f_unity when mag=0 fall=1
  meas ac ph_unity find ph when mag=0 fall=1
  let pm_plain = 180 + ph_unity
  set f_plain = "$&f_unity"
  set pm_plain = "$&pm_plain"
  set loop_open = 0
end
op
set tail_plain = "$&v(xpath.tp)"

* find the gate shift that reproduces the LO-driven tail, three passes
echo "stability: matching the quad tail to the LO-driven average"
alterparam hold=1
set shift = 0
repeat 3
  alterparam lo_shift = $shift
  reset
  op
  let next = $shift + $tail_lo - v(xpath.tp)
  set shift = "$&next"
end
alterparam lo_shift = $shift
reset
op
let bleed_static = @m.xsense_bleed2p.xm.msky130_fd_pr__pfet_01v8[id]
let cm_static = (v(bbp) + v(bbn))/2
set tail_static = "$&v(xpath.tp)"
set bleed_static = "$&bleed_static"
set vcm_static = "$&cm_static"

* loop gain at the LO-equivalent operating point
echo "stability: loop gain at the LO-equivalent operating point"
alterparam inject=1
reset
ac dec 40 100k 10g
let vx1 = v(vb_p2_amp)
let iv1 = i(vprobe)
set plot_inject = "$curplot"
alterparam inject=0
reset
ac dec 40 100k 10g
let d = 2*({$plot_inject}.iv1*v(vb_p2_amp) - {$plot_inject}.vx1*i(vprobe)) + {$plot_inject}.vx1 + i(vprobe)
let loop = -1/(1-1/d)
let mag = db(loop)
let ph = 180*cph(loop)/pi
meas ac f_unity when mag=0 fall=1
meas ac ph_unity find ph when mag=0 fall=1
meas ac dc_gain_db find mag at=100k
let pm_lo = 180 + ph_unity

echo "tail_lo_avg = $tail_lo"
echo "tail_static = $tail_static"
echo "tail_plain = $tail_plain"
echo "gate_shift = $shift"
echo "bleed2_lo_avg = $bleed_lo"
echo "bleed2_static = $bleed_static"
echo "vcm_out_lo = $vcm_lo"
echo "vcm_out_static = $vcm_static"
echo "loop_dc_plain_db = $dc_plain"
echo "loop_saturated_plain = $loop_open"
if $loop_open = 0
  echo "f_unity_plain = $f_plain"
  echo "pm_plain_deg = $pm_plain"
end
echo "loop_dc_lo_db = $&dc_gain_db"
echo "f_unity_lo = $&f_unity"
echo "pm_lo_deg = $&pm_lo"
echo "cm_step_mv = $cm_rise"
echo "cm_overshoot_pct = $overshoot"
echo "replica_step_mv = $replica_step_mv"
echo "replica_overshoot_pct = $replica_overshoot"
echo "phase_margin_deg = $&pm_lo"
.endc

.end
