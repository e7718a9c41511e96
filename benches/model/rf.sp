majorband-mixer model fit, RF transconductance and third-order term

* The linear term is the short-circuit RF current that the driver and tail
* coils deliver into the quad tails, held at their average with the LO running,
* for the quad's conversion is fitted from current injected at those nodes. The
* two-tone runs free the tails and run the LO, so that the driver drain swings
* as it does under the quad, and read the current in the tail coils: a held
* tail leaves the tail network undamped and overstates the driver's cubic. The
* placeholders are filled in by scripts/model_bench.py.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/mixer_top.spice
.include @ROOT@/benches/bench_iref.spice

.param flo_mhz=3960
.param tone_emf=@TONE_EMF@
.param lo_amp=@LO_AMP@
* tail hold: a short for the .ac, opened for the two-tone runs
.param rhold=1m

* apply the supply and reference current
vvdd vdd 0 {vdd}
xiref iref vdd bench_iref

xdut rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half vdd 0 mixer_top

* half-LSB trim bit held low through 50 Ohm
rhalf half 0 50

* hold the quad tails
vtp htp 0 dc @VTP@
vtn htn 0 dc @VTN@
rhtp xdut.xpath.tp htp {rhold}
rhtn xdut.xpath.tn htn {rhold}

* RF balun, two tones 132 and 165 MHz above the LO, 50 Ohm per side
vrf1p rfp_s rfp_t dc 0 ac 0.5 sin(0 {tone_emf} {(flo_mhz+132)*1e6} 0 0 0)
vrf2p rfp_t 0 sin(0 {tone_emf} {(flo_mhz+165)*1e6} 0 0 0)
vrf1n rfn_s rfn_t dc 0 ac 0.5 180 sin(0 {tone_emf} {(flo_mhz+132)*1e6} 0 0 180)
vrf2n rfn_t 0 sin(0 {tone_emf} {(flo_mhz+165)*1e6} 0 0 180)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* the LO, lo_amp peak per side through 50 Ohm, at rest for the .ac
vlop lop_s 0 dc 0 sin(0 {lo_amp} {flo_mhz*1e6} 0 0 0)
vlon lon_s 0 dc 0 sin(0 {lo_amp} {flo_mhz*1e6} 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* hold the calibration clock low and the code at 100000
vclk clk 0 0
vc5 code5 0 {vdd}
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* load the outputs
cbp bbp 0 0.5p
cbn bbn 0 0.5p

.control
set num_threads=1

* RF current per side at each band's first tone, 132 MHz above its LO, 0.5 V available
* The tail network tilts the RF path by about 0.5 dB over those 132 MHz.
ac lin 3 3.564g 4.620g
let irf = (i(vtp) - i(vtn))/2
let g1 = mag(irf)/0.5
let g1_3432 = g1[0]
let g1_3960 = g1[1]
let g1_4488 = g1[2]
echo "g1_3432 = $&g1_3432"
echo "g1_3960 = $&g1_3960"
echo "g1_4488 = $&g1_4488"

* two tones at each band, tails free, current in the tail coils toward the
* quad, read across their series resistors
save xdut.xpath.xcoils.lp_r xdut.xpath.tp xdut.xpath.xcoils.ln_r xdut.xpath.tn
alterparam rhold=1e12
foreach band @BANDS@
  alterparam flo_mhz=$band
  reset
  let r_coil = @r.xdut.xpath.xcoils.rp[resistance]
  set r_coil = "$&r_coil"
  tran 5p 40.31n 0 5p
  let irf = (v(xdut.xpath.xcoils.lp_r) - v(xdut.xpath.tp) - v(xdut.xpath.xcoils.ln_r) + v(xdut.xpath.tn))/(2*$r_coil)
  write rf_{$band}.raw irf
  echo "rf band $band done"
end
.endc
.end
