majorband-mixer model fit, offset against trim code

* The placeholders are filled in by scripts/model_bench.py.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/mixer_top.spice
.include @ROOT@/benches/bench_iref.spice

* apply the supply and reference current
vvdd vdd 0 {vdd}
xiref iref vdd bench_iref

xdut rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half vdd 0 mixer_top

* terminate the RF port, 100 Ohm balun
rrfp rfp 0 50
rrfn rfn 0 50

* drive the LO, 0.4 V peak per side through 50 Ohm
vlop lop_s 0 sin(0 0.4 3.96g 0 0 0)
vlon lon_s 0 sin(0 0.4 3.96g 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* hold the calibration clock low through 50 Ohm
vclk clk_s 0 0
rclk clk_s clk 50

* step the code through its windows
@CODE_SOURCES@
rc5 c5_s code5 50
rc4 c4_s code4 50
rc3 c3_s code3 50
rc2 c2_s code2 50
rc1 c1_s code1 50
rc0 c0_s code0 50
rch ch_s half 50

* load the outputs
cbp bbp 0 0.5p
cbn bbn 0 0.5p

.control
set num_threads=1
save v(bbp) v(bbn) v(xdut.xpath.tp) v(xdut.xpath.tn)
tran 5p @STOP@ 0 5p
let vout = v(bbp) - v(bbn)
let vcm = (v(bbp) + v(bbn))/2
let tp = v(xdut.xpath.tp)
let tn = v(xdut.xpath.tn)
write offset.raw vout vcm tp tn
echo "offset run done"
.endc
.end
