majorband-mixer model check, transistor gain at 3.960 GHz

* RF at -30 dBm available into 100 Ohm, 132 MHz above the LO, as in the gain
* bench. The placeholders are filled in by scripts/model_bench.py.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/mixer_top.spice
.include @ROOT@/benches/bench_iref.spice

.param rf_emf=14.142m
.param rf_start=30.303n
.param lo_amp=@LO_AMP@

* apply the supply and reference current
vvdd vdd 0 {vdd}
xiref iref vdd bench_iref

xdut rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half vdd 0 mixer_top

* half-LSB trim bit held low through 50 Ohm
rhalf half 0 50

* RF balun, 50 Ohm per side
vrfp rfp_s 0 sin(0 {rf_emf} 4.092g {rf_start} 0 0)
vrfn rfn_s 0 sin(0 {rf_emf} 4.092g {rf_start} 0 180)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* drive the LO, lo_amp peak per side through 50 Ohm
vlop lop_s 0 sin(0 {lo_amp} 3.96g 0 0 0)
vlon lon_s 0 sin(0 {lo_amp} 3.96g 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* run the calibration clock and hold the code at 100000, as in the gain bench
vclk clk_s 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 4.9n 10n)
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
cloadp bbp 0 0.5p
cloadn bbn 0 0.5p

.control
set num_threads=1
save v(bbp) v(bbn)
tran 5p 60.61n 0 5p
let vout = v(bbp) - v(bbn)
write @NAME@.raw vout
echo "transistor gain run @NAME@ done"
.endc
.end
