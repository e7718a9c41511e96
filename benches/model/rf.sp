majorband-mixer model fit, RF transconductance and third-order term

* The quad tail nodes are held at their average with the LO running, so the
* RF current that the driver and tail coils deliver is read as a short-circuit
* current. The placeholders are filled in by scripts/model_bench.py.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/mixer_top.spice
.include @ROOT@/benches/bench_iref.spice

.param flo_mhz=3960
.param tone_emf=@TONE_EMF@

* apply the supply and reference current
vvdd vdd 0 {vdd}
xiref iref vdd bench_iref

xdut rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half vdd 0 mixer_top

* half-LSB trim bit held low through 50 Ohm
rhalf half 0 50

* hold the quad tails
vtp xdut.xpath.tp 0 dc @VTP@
vtn xdut.xpath.tn 0 dc @VTN@

* RF balun, two tones 132 and 165 MHz above the LO, 50 Ohm per side
vrf1p rfp_s rfp_t dc 0 ac 0.5 sin(0 {tone_emf} {(flo_mhz+132)*1e6} 0 0 0)
vrf2p rfp_t 0 sin(0 {tone_emf} {(flo_mhz+165)*1e6} 0 0 0)
vrf1n rfn_s rfn_t dc 0 ac 0.5 180 sin(0 {tone_emf} {(flo_mhz+132)*1e6} 0 0 180)
vrf2n rfn_t 0 sin(0 {tone_emf} {(flo_mhz+165)*1e6} 0 0 180)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* hold the LO pins at ground through 50 Ohm
rlop lop 0 50
rlon lon 0 50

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

* RF current per side at the band centres, 0.5 V available
ac lin 3 3.432g 4.488g
let irf = (i(vtp) - i(vtn))/2
let g1 = mag(irf)/0.5
let g1_3432 = g1[0]
let g1_3960 = g1[1]
let g1_4488 = g1[2]
echo "g1_3432 = $&g1_3432"
echo "g1_3960 = $&g1_3960"
echo "g1_4488 = $&g1_4488"

* two tones at each band
save i(vtp) i(vtn)
foreach band @BANDS@
  alterparam flo_mhz=$band
  reset
  tran 5p 40.31n 0 5p
  let irf = (i(vtp) - i(vtn))/2
  write rf_{$band}.raw irf
  echo "rf band $band done"
end
.endc
.end
