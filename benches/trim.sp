* trim DAC end codes with the LO running

.include cells/mixer_top.spice
.include benches/bench_iref.spice
.include benches/core_sense.spice

.param code_level=0

* apply the supply and reference current
vdd vdd 0 {vdd}
xiref iref vdd bench_iref

xdut rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half vdd 0 mixer_top

* half-LSB trim bit held low through 50 Ohm
rhalf half 0 50

* copy the probed core devices from the core's ports
xsense_driver xdut.xpath.dp xdut.xpath.gp xdut.xpath.sp 0 core_sense_driver
xsense_bleed1 xdut.xpath.dp xdut.xpath.vb_p1 xdut.xpath.xcore.b1p vdd core_sense_bleed1
xsense_quad bbp xdut.xpath.lop_g xdut.xpath.tp 0 core_sense_quad
xsense_bleed2p bbp xdut.vb_p2 vdd vdd core_sense_bleed2
xsense_bleed2n bbn xdut.vb_p2 vdd vdd core_sense_bleed2
xsense_dac_unit bbn xdut.xpath.vb_dac xdut.xpath.c0 vdd core_sense_dac_unit

* terminate the RF port, 100 Ohm balun
rrfp rfp 0 50
rrfn rfn 0 50

* drive the LO, 0.4 V peak per side through 50 Ohm
vlop lop_s 0 sin(0 0.4 3.96g 0 0 0)
vlon lon_s 0 sin(0 0.4 3.96g 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* run the calibration clock through 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clk_s clk 50

* drive every code bit at code_level
vc5 c5_s 0 {code_level*vdd}
vc4 c4_s 0 {code_level*vdd}
vc3 c3_s 0 {code_level*vdd}
vc2 c2_s 0 {code_level*vdd}
vc1 c1_s 0 {code_level*vdd}
vc0 c0_s 0 {code_level*vdd}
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

* average over 40 LO periods after settling
let t_end = 50e-9
let t_start = t_end - 40/3.96e9

* run code 0
echo "trim: code 0"
save all @m.xsense_bleed2p.xm.msky130_fd_pr__pfet_01v8[id] @m.xsense_bleed2n.xm.msky130_fd_pr__pfet_01v8[id]
save @m.xsense_driver.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsense_driver.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsense_bleed1.xm.msky130_fd_pr__pfet_01v8[vds] @m.xsense_bleed1.xm.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xsense_quad.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsense_quad.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsense_bleed2p.xm.msky130_fd_pr__pfet_01v8[vds] @m.xsense_bleed2p.xm.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xsense_dac_unit.xm.msky130_fd_pr__pfet_01v8[vds] @m.xsense_dac_unit.xm.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcm.xi1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcm.xi1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcm.xi2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcm.xi2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcm.xt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcm.xt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcm.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcm.xm1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcm.xm2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcm.xm2.msky130_fd_pr__pfet_01v8[vdsat]
tran 5p $&t_end 0 5p
meas tran cm_p_low avg v(bbp) from=$&t_start to=$&t_end
meas tran cm_n_low avg v(bbn) from=$&t_start to=$&t_end
meas tran tail_low avg v(xdut.xpath.tp) from=$&t_start to=$&t_end
meas tran iref_avg avg v(iref) from=$&t_start to=$&t_end
meas tran vdd_avg avg v(vdd) from=$&t_start to=$&t_end
let iref_headroom_v = vdd_avg - iref_avg
echo "v_iref = $&iref_avg"
echo "iref_headroom_v = $&iref_headroom_v"
meas tran bleed2_p avg @m.xsense_bleed2p.xm.msky130_fd_pr__pfet_01v8[id] from=$&t_start to=$&t_end
meas tran bleed2_n avg @m.xsense_bleed2n.xm.msky130_fd_pr__pfet_01v8[id] from=$&t_start to=$&t_end
let bleed2_ma = 500*(abs(bleed2_p) + abs(bleed2_n))
echo "bleed2_ma = $&bleed2_ma"

* report saturation margins, mean |Vds| less |Vdsat| over the window
* The quad (third) is left out of the minimum: over the LO period each switch spends
* part of the time off and part in triode near the LO peak.
set sat_names = ( sat_driver_mv sat_bleed1_mv sat_quad_mv sat_bleed2_mv sat_dac_unit_mv sat_cm_pair_sense_mv
+ sat_cm_pair_out_mv sat_cm_tail_mv sat_cm_mirror_diode_mv sat_cm_mirror_out_mv )
set sat_paths = ( m.xsense_driver.xm.msky130_fd_pr__nfet_01v8 m.xsense_bleed1.xm.msky130_fd_pr__pfet_01v8 m.xsense_quad.xm.msky130_fd_pr__nfet_01v8 m.xsense_bleed2p.xm.msky130_fd_pr__pfet_01v8 m.xsense_dac_unit.xm.msky130_fd_pr__pfet_01v8 m.xdut.xcm.xi1.msky130_fd_pr__nfet_01v8 m.xdut.xcm.xi2.msky130_fd_pr__nfet_01v8 m.xdut.xcm.xt.msky130_fd_pr__nfet_01v8 m.xdut.xcm.xm1.msky130_fd_pr__pfet_01v8 m.xdut.xcm.xm2.msky130_fd_pr__pfet_01v8 )
let k = 0
let sat_min_mv = 1e3
let sat_output_mv = 1e3
foreach name $sat_names
  let k = k + 1
  set path = $sat_paths[$&k]
  let sat_gap = abs(@{$path}[vds]) - abs(@{$path}[vdsat])
  meas tran sat_mean avg sat_gap from=$&t_start to=$&t_end
  let margin = 1000*sat_mean
  echo "$name = $&margin"
  if k <> 3
    let sat_min_mv = min(sat_min_mv, margin)
  end
  if k = 4 | k = 5
    let sat_output_mv = min(sat_output_mv, margin)
  end
end
echo "sat_min_mv = $&sat_min_mv"

* The output's upward swing comes out of the bleed-2 and DAC margins.
echo "sat_output_mv = $&sat_output_mv"
let diff_low = cm_p_low - cm_n_low
let vcm_low = (cm_p_low + cm_n_low)/2
set diff_low = "$&diff_low"
set vcm_low = "$&vcm_low"
set tail_low = "$&tail_low"

* run code 63
echo "trim: code 63"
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
let reserve_low = 1000*diff_high
let reserve_high = -1000*diff_low
let reserve = min(reserve_low, reserve_high)
let diff_low_mv = 1000*diff_low
let diff_high_mv = 1000*diff_high
echo "diff_code0_mv = $&diff_low_mv"
echo "diff_code63_mv = $&diff_high_mv"
echo "vcm_out_code0 = $vcm_low"
echo "vcm_out_code63 = $&vcm_high"
echo "tail_code0 = $tail_low"
echo "span_mv = $&span"
echo "reserve_mv = $&reserve"
.endc

.end
