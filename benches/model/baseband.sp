majorband-mixer model fit, baseband output impedance and pole

* The placeholders are filled in by scripts/model_bench.py.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/mixer_top.spice
.include @ROOT@/benches/bench_iref.spice

.param state=0

* apply the supply and reference current
vvdd vdd 0 {vdd}
xiref iref vdd bench_iref

xdut rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half vdd 0 mixer_top

* half-LSB trim bit held low through 50 Ohm
rhalf half 0 50

* terminate the RF port, 100 Ohm balun
rrfp rfp 0 50
rrfn rfn 0 50

* hold the LO pins at ground through 50 Ohm
rlop lop 0 50
rlon lon 0 50

* Pull the quad gates to the switched state through 1 kOhm, past the series
* capacitors of lo_coupling. state=0 leaves the quad balanced.
vqp qp_s xdut.xpath.vlo_cm dc 0.4
vqn qn_s xdut.xpath.vlo_cm dc -0.4
rqp qp_s xdut.xpath.lop_g {1k + (1 - state)*1e12}
rqn qn_s xdut.xpath.lon_g {1k + (1 - state)*1e12}

* hold the calibration clock low and the code at 100000
vclk clk 0 0
vc5 code5 0 {vdd}
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* load the outputs and inject a differential test current
cbp bbp 0 0.5p
cbn bbn 0 0.5p
itp 0 bbp dc 0 ac 0.5
itn 0 bbn dc 0 ac 0.5 180

.control
set num_threads=1
foreach s 1 0
  alterparam state=$s
  reset
  op
  ac dec 50 1meg 10g
* With 0.5 A into each side the output difference reads the impedance of one side.
  let zd = mag(v(bbp) - v(bbn))
  let z3 = zd[0]/sqrt(2)
  let r_side = zd[0]
  meas ac f3 when zd=$&z3 fall=1
  echo "r_side_state$s = $&r_side"
  echo "pole_state$s = $&f3"
end
.endc
.end
