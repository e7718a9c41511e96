* baseband output pole

.include cells/mixer_top.spice
.include benches/bench_iref.spice

.param state=0

* apply the supply and reference current
vdd vdd 0 {vdd}
xiref iref vdd bench_iref

xdut rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half vdd 0 mixer_top

* half-LSB trim bit held low through 50 Ohm
rhalf half 0 50

* terminate the RF port, 100 Ohm balun
rrfp rfp 0 50
rrfn rfn 0 50

* hold the LO pins at static levels through 50 Ohm
vlop lop_s 0 0.4
vlon lon_s 0 -0.4
rlop lop_s lop 50
rlon lon_s lon 50

* The series capacitors of lo_coupling block the static LO levels, so the
* quad gates are also pulled to the switched state through 1 kOhm from the
* bench. state=0 leaves the quad balanced, state=1 switches it.
vqp qp_s xdut.xpath.vlo_cm dc 0.4
vqn qn_s xdut.xpath.vlo_cm dc -0.4
rqp qp_s xdut.xpath.lop_g {1k + (1 - state)*1e12}
rqn qn_s xdut.xpath.lon_g {1k + (1 - state)*1e12}

* hold the calibration clock high through 50 Ohm
vclk clk_s 0 {vdd}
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

* load the outputs and inject a differential test current
cbp bbp 0 0.5p
cbn bbn 0 0.5p
itp 0 bbp dc 0 ac 0.5
itn 0 bbn dc 0 ac 0.5 180

.control
set num_threads=1

* run each quad state
foreach s 1 0
  echo "baseband: quad state $s"
  alterparam state=$s
  reset
  op
  let vcm = (v(bbp) + v(bbn))/2
  let vqg = v(xdut.xpath.lop_g) - v(xdut.xpath.lon_g)
  echo "vcm_out_state$s = $&vcm"
  echo "quad_gate_diff_state$s = $&vqg"
  if $s = 1
  let v_iref = v(iref)
  let iref_headroom_v = v(vdd) - v(iref)
  echo "v_iref = $&v_iref"
  echo "iref_headroom_v = $&iref_headroom_v"
  end
  ac dec 50 1meg 10g
  let zd = mag(v(bbp) - v(bbn))
  let z3 = zd[0]/sqrt(2)
  let r_dc = zd[0]
  meas ac f3 when zd=$&z3 fall=1
  let f3_mhz = f3/1e6
  echo "r_diff_state$s = $&r_dc"
  echo "pole_state$s = $&f3_mhz"
  set pole_$s = "$&f3_mhz"
end

* report the lower pole of the two states
let pole = min($pole_0, $pole_1)
echo "pole_mhz = $&pole"
.endc

.end
