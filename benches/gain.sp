majorband-mixer conversion gain bench

* RF at -30 dBm available into 100 Ohm, 132 MHz above each band's LO.
* The LO runs four IF periods (30.3 ns) before the RF tone starts, so that the
* common-mode loop has left the state it holds without LO. Each run then settles
* one IF period and is transformed over the next three.
.param flo_mhz=3432
.param rf_emf=14.142m
.param rf_start=30.303n
.param lo_amp=0.4

.include cells/mixer_top.spice
.include benches/bench_iref.spice
.include benches/core_sense.spice

* supply and bias
vvdd vdd 0 {vdd}
xiref iref vdd bench_iref

* RF balun, 50 Ohm per side
vrfp rfp_s 0 dc 0 ac 0.5 sin(0 {rf_emf} {(flo_mhz+132)*1e6} {rf_start} 0 0)
vrfn rfn_s 0 dc 0 ac 0.5 180 sin(0 {rf_emf} {(flo_mhz+132)*1e6} {rf_start} 0 180)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* LO, lo_amp peak per side through 50 Ohm
vlop lop_s 0 sin(0 {lo_amp} {flo_mhz*1e6} 0 0 0)
vlon lon_s 0 sin(0 {lo_amp} {flo_mhz*1e6} 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* calibration clock and a fixed mid code 100000
vclk clk_s 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 4.9n 10n)
rclk clk_s clk 50
vcode5 code5_s 0 {vdd}
vcode4 code4_s 0 0
vcode3 code3_s 0 0
vcode2 code2_s 0 0
vcode1 code1_s 0 0
vcode0 code0_s 0 0
rcode5 code5_s code5 50
rcode4 code4_s code4 50
rcode3 code3_s code3 50
rcode2 code2_s code2 50
rcode1 code1_s code1 50
rcode0 code0_s code0 50

* next-stage load
cloadp bbp 0 0.5p
cloadn bbn 0 0.5p

xdut rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half vdd 0 mixer_top

* half-LSB trim bit held low through 50 Ohm
rhalf half 0 50
xsense_driver xdut.xpath.dp xdut.xpath.gp xdut.xpath.sp 0 core_sense_driver

.control
* quad current per side at the operating point
op
let quad_ma = 1000*abs(l.xdut.xpath.xcoils.lp#branch)
set quad_ma = "$&quad_ma"
echo "quad_ma = $quad_ma"
let v_iref = v(iref)
let iref_headroom_v = v(vdd) - v(iref)
echo "v_iref = $&v_iref"
echo "iref_headroom_v = $&iref_headroom_v"

* RF current into the quad tail at the band centres
* The ac EMF is 1 V differential, so 0.25 V is available per side.
let gm_driver_ms = 1000*@m.xsense_driver.xm.msky130_fd_pr__nfet_01v8[gm]
set gm_driver_ms = "$&gm_driver_ms"
ac lin 3 3.432g 4.488g
let gm_avail_ms = 1000*mag(l.xdut.xpath.xcoils.lp#branch)/0.25
let gm_avail_3432_ms = gm_avail_ms[0]
let gm_avail_3960_ms = gm_avail_ms[1]
let gm_avail_4488_ms = gm_avail_ms[2]
print gm_avail_3432_ms gm_avail_3960_ms gm_avail_4488_ms

* driver transconductance from the available amplitude
let gate_gain = mag(v(xdut.xpath.gp) - v(xdut.xpath.sp))/0.25
let gm_drive_ms = $gm_driver_ms*gate_gain
let gm_drive_3432_ms = gm_drive_ms[0]
let gm_drive_4488_ms = gm_drive_ms[2]
print gm_drive_3432_ms gm_drive_4488_ms

* up-tilt of the tail network alone, quad-tail current over driver gate voltage
let tail_transfer = mag(l.xdut.xpath.xcoils.lp#branch)/mag(v(xdut.xpath.gp) - v(xdut.xpath.sp))
let rf_tilt_db = 20*log10(tail_transfer[2]/tail_transfer[0])
print rf_tilt_db

* RF current at -15 dBm (39.8 mV available per side) against the quad current
let rf_quad_ratio = vecmax(gm_avail_ms)*39.8e-3/$quad_ma
print rf_quad_ratio

* RF current per side at -20 dBm a tone (22.4 mV available per side), 3.432 GHz
let rf_quad_ratio_3432 = gm_avail_3432_ms*22.4e-3/$quad_ma
print rf_quad_ratio_3432

save v(bbp) v(bbn) v(lop) v(lon) i(vvdd)
foreach band 3432 3960 4488
  alterparam flo_mhz=$band
  reset
  tran 5p 60.62n 0 5p
  let vout = v(bbp)-v(bbn)
  let vcm = (v(bbp)+v(bbn))/2
  let vlo = v(lop)-v(lon)
  let isup = -i(vvdd)
  write gain_{$band}.raw vout vcm vlo isup
  echo "band $band done"
end
.endc
.end
