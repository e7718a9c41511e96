majorband-mixer model fit, conversion from quad tail current

* Two tones of RF current are injected into the quad tails, 132 and 165 MHz
* above the LO, with the driver and tail coils in place. The placeholders are
* filled in by scripts/model_bench.py.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/mixer_top.spice
.include @ROOT@/benches/bench_iref.spice

.param flo_mhz=3960
.param tone_amp=@TONE_AMP@
.param tone_start=30.303n
.param lo_amp=@LO_AMP@

* apply the supply and reference current
vvdd vdd 0 {vdd}
xiref iref vdd bench_iref

xdut rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half vdd 0 mixer_top

* half-LSB trim bit held low through 50 Ohm
rhalf half 0 50

* inject the tail current tones, opposite on the two sides
i1p 0 xdut.xpath.tp sin(0 {tone_amp} {(flo_mhz+132)*1e6} {tone_start} 0 0)
i2p 0 xdut.xpath.tp sin(0 {tone_amp} {(flo_mhz+165)*1e6} {tone_start} 0 0)
i1n 0 xdut.xpath.tn sin(0 {tone_amp} {(flo_mhz+132)*1e6} {tone_start} 0 180)
i2n 0 xdut.xpath.tn sin(0 {tone_amp} {(flo_mhz+165)*1e6} {tone_start} 0 180)

* terminate the RF port, 100 Ohm balun
rrfp rfp 0 50
rrfn rfn 0 50

* drive the LO, lo_amp peak per side through 50 Ohm
vlop lop_s 0 sin(0 {lo_amp} {flo_mhz*1e6} 0 0 0)
vlon lon_s 0 sin(0 {lo_amp} {flo_mhz*1e6} 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* hold the calibration clock low and the code at 100000
vclk clk_s 0 0
rclk clk_s clk 50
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
save v(bbp) v(bbn)
foreach band @BANDS@
  alterparam flo_mhz=$band
  reset
  tran 5p 90.91n 0 5p
  let vout = v(bbp) - v(bbn)
  write @NAME@_{$band}.raw vout
  echo "@NAME@ band $band done"
end
.endc
.end
