* DSB noise figure estimate

.include cells/mixer_top.spice
.include benches/bench_iref.spice
.param state=0

* supply and reference current
vdd vdd 0 {vdd}
xiref iref vdd bench_iref

xdut rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half vdd 0 mixer_top

* half-LSB trim bit held low through 50 Ohm
rhalf half 0 50

* RF port, one floating source with 50 Ohm per side
* The port resistors are set noiseless and their noise is added at 290 K below.
vrf rfp_s rfn_s dc 0 ac 1
rrfp rfp_s rfp 50 noisy=0
rrfn rfn_s rfn 50 noisy=0

* LO pins at static levels through 50 Ohm
vlop lop_s 0 0.4
vlon lon_s 0 -0.4
rlop lop_s lop 50
rlon lon_s lon 50

* hold the quad through 50 Ohm from the bench
* lo_coupling blocks the static LO levels. state=1 switches the quad, state=0 leaves it balanced.
vqp qp_s xdut.xpath.vlo_cm dc 0.4
vqn qn_s xdut.xpath.vlo_cm dc -0.4
rqp qp_s xdut.xpath.lop_g {50 + (1 - state)*1e12}
rqn qn_s xdut.xpath.lon_g {50 + (1 - state)*1e12}

* calibration clock held high through 50 Ohm
vclk clk_s 0 {vdd}
rclk clk_s clk 50

* code pins at mid code 100000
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

* baseband load and an output test current, off during noise runs
cbp bbp 0 0.5p
cbn bbn 0 0.5p
itp 0 bbp dc 0 ac 0
itn 0 bbn dc 0 ac 0 180

* This is an estimate: ngspice has no periodic noise analysis, so the switching quad is
* replaced by its two static states.
* F_static is the noise factor from RF to output with the quad held switched, at the band
* centres. The output-side noise (loads, bleed 2, DAC, cm_loop, quad) is read at the 132 MHz
* IF with the quad balanced, where the RF-side noise cancels and the quad noise is at its peak.
* Referred as a current through the output impedance, it counts pi^2/8 times against the source
* noise of both sidebands, so F_dsb = F_static + (pi^2/8)*r_out. The output-side noise is then
* counted twice and noise folded from the LO harmonics is left out.
.control
set num_threads=1
echo "noise: estimate from .noise with the quad held static, no periodic noise analysis"

* run the output side with the quad balanced
op
let vcm_out_v = (v(bbp) + v(bbn))/2
print vcm_out_v
let v_iref = v(iref)
let iref_headroom_v = v(vdd) - v(iref)
echo "v_iref = $&v_iref"
echo "iref_headroom_v = $&iref_headroom_v"
noise v(bbp,bbn) vrf lin 1 132meg 132meg
let out_if = onoise_spectrum^2
set out_if = "$&out_if"
alter vrf acmag=0
alter itp acmag=0.5
alter itn acmag=0.5
ac lin 1 132meg 132meg
let z_if = mag(v(bbp) - v(bbn))
let s_out = $out_if/z_if^2
set s_out = "$&s_out"

* measure the output impedance at RF with the quad switched
alterparam state=1
reset
alter vrf acmag=0
alter itp acmag=0.5
alter itn acmag=0.5
ac lin 3 3.432g 4.488g
let z_rf = mag(v(bbp) - v(bbn))
let z_low = z_rf[0]
let z_mid = z_rf[1]
let z_high = z_rf[2]
set z0 = "$&z_low"
set z1 = "$&z_mid"
set z2 = "$&z_high"

* run the RF path with the quad switched
alter vrf acmag=1
alter itp acmag=0
alter itn acmag=0
noise v(bbp,bbn) vrf lin 3 3.432g 4.488g

* step back from the integrated plot to the spectra
setplot previous
let source_psd = 4*1.380649e-23*290*100
let f_static = 1 + inoise_spectrum^2/source_psd
let source_out = source_psd*(onoise_spectrum/inoise_spectrum)^2
let z_rf = vector(3)
let z_rf[0] = $z0
let z_rf[1] = $z1
let z_rf[2] = $z2

* combine the two states
let r_out = $s_out/(source_out/z_rf^2)
let f_dsb = f_static + pi^2/8*r_out
let nf_static_db = 10*log10(f_static)
let nf_band_db = 10*log10(f_dsb)
print nf_static_db nf_band_db r_out
let nf_dsb_db = 10*log10(vecmax(f_dsb))
echo "DSB noise figure estimate, worst band centre"
print nf_dsb_db
.endc
.end
