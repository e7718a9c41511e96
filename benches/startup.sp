* majorband-mixer start-up from a supply ramp

.include cells/mixer_top.spice
.include benches/bench_iref.spice

.param ramp=20n

* ramp the supply from 0 V
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
xiref iref vdd bench_iref

xdut rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half vdd 0 mixer_top

* half-LSB trim bit held low through 50 Ohm
rhalf half 0 50

* terminate the RF port, 100 Ohm balun
rrfp rfp 0 50
rrfn rfn 0 50

* drive the LO, 0.4 V peak per side through 50 Ohm
vlop lop_s 0 sin(0 0.4 3.96g 0 0 0)
vlon lon_s 0 sin(0 0.4 3.96g 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* run the calibration clock through 50 Ohm
* The clock driver sits on the same supply, so its high level is scaled by the
* ramping vdd and never drives the inverter above its own rail.
vclk_unit clk_unit 0 pulse(0 1 1n 100p 100p 4.9n 10n)
bclk clk_s 0 v = v(vdd)*v(clk_unit)
rclk clk_s clk 50

* hold the code pins at 100000, code5 on the ramp
vc5 c5_s 0 pwl(0 0 {ramp} {vdd})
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

* start from every node at 0 V
* Stop at 500 ns, four times the 122 ns that the slowest corner needs, so that
* a bias that comes up slowly still shows.
echo "startup: supply ramp from 0 V"
save v(bbp) v(bbn) v(xdut.vcm_ref) v(xdut.vb_p2) v(xdut.xpath.xbias.vb_casc) v(xdut.xpath.vb_dac) v(xdut.xpath.vg_rf) v(xdut.xpath.vlo_cm) v(iref) v(vdd)
tran 5p 500n 0 5p uic

* average the end over 40 LO periods
let period = 1/3.96e9
let t_end = 500e-9
let t_start = t_end - 40*period
meas tran bbp_end avg v(bbp) from=$&t_start to=$&t_end
meas tran bbn_end avg v(bbn) from=$&t_start to=$&t_end
meas tran ref_end avg v(xdut.vcm_ref) from=$&t_start to=$&t_end
meas tran iref_avg avg v(iref) from=$&t_start to=$&t_end
meas tran vdd_avg avg v(vdd) from=$&t_start to=$&t_end
let err_end = (bbp_end + bbn_end)/2 - ref_end
let vcm_error_mv = 1000*err_end
let iref_headroom_v = vdd_avg - iref_avg
echo "vcm_error_mv = $&vcm_error_mv"
echo "v_iref = $&iref_avg"
echo "iref_headroom_v = $&iref_headroom_v"
set err_end = "$&err_end"

* find the last two-period window outside 10 mV of the end value
* 101 steps of 5 ps span two LO periods within 0.05 ps.
linearize v(bbp) v(bbn) v(xdut.vcm_ref) v(xdut.vb_p2) v(xdut.xpath.xbias.vb_casc) v(xdut.xpath.vb_dac) v(xdut.xpath.vg_rf) v(xdut.xpath.vlo_cm) v(iref) v(vdd)
let err = (v(bbp) + v(bbn))/2 - v(xdut.vcm_ref)
let span = 101
let count = floor(length(err)/span)
let k = count - 1
let settle = 0
while k >= 0
  let window = mean(err[k*span, (k + 1)*span - 1])
  if abs(window - $err_end) > 10e-3
    let settle = (k + 1)*span*5e-3
    break
  end
  let k = k - 1
end

echo "startup_settle_ns = $&settle"

* keep the waveforms for plots
write startup.raw err v(bbp) v(bbn) v(xdut.vcm_ref) v(xdut.vb_p2) v(xdut.xpath.xbias.vb_casc) v(xdut.xpath.vb_dac) v(xdut.xpath.vg_rf) v(xdut.xpath.vlo_cm) v(iref) v(vdd)
.endc

.end
