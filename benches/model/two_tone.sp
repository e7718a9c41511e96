majorband-mixer two-tone run on transistors

* Tones 132 and 165 MHz above the 3.960 GHz LO, each at the power that
* tone_emf gives, start after four IF periods of LO. second=0 leaves the
* 132 MHz tone alone. The placeholders are
* filled in by scripts/records.py.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/mixer_top.spice
.include @ROOT@/benches/bench_iref.spice

.param tone_emf=@TONE_EMF@
.param second=@SECOND@
.param tone_start=30.303n

* apply the supply and reference current
vvdd vdd 0 {vdd}
xiref iref vdd bench_iref

xdut rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half vdd 0 mixer_top

* half-LSB trim bit held low through 50 Ohm
rhalf half 0 50

* RF balun, two tones, 50 Ohm per side
vrf1p rfp_s rfp_t sin(0 {tone_emf} 4.092g {tone_start} 0 0)
vrf2p rfp_t 0 sin(0 {second*tone_emf} 4.125g {tone_start} 0 0)
vrf1n rfn_s rfn_t sin(0 {tone_emf} 4.092g {tone_start} 0 180)
vrf2n rfn_t 0 sin(0 {second*tone_emf} 4.125g {tone_start} 0 180)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* drive the LO, 0.4 V peak per side through 50 Ohm
vlop lop_s 0 sin(0 0.4 3.96g 0 0 0)
vlon lon_s 0 sin(0 0.4 3.96g 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* run the calibration clock and hold the code at 100000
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
tran 5p 90.91n 0 5p
let vout = v(bbp) - v(bbn)
write @RAW@ vout
echo "two-tone run done"
.endc
.end
