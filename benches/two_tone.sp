majorband-mixer two-tone bench

* Tones 132 and 165 MHz above the 3.960 GHz LO at -25 dBm available each.
* The LO runs one 33 MHz period (30.3 ns) alone, so that the common-mode loop
* has left the state it holds without LO, before the tones start. The run
* settles half a period and is transformed over the next whole period.
.param tone_emf=25.1487m
.param tone_start=30.303n
.param lo_amp=0.4

.include cells/mixer_top.spice
.include benches/bench_iref.spice

* supply and bias
vvdd vdd 0 {vdd}
xiref iref vdd bench_iref

* RF balun, two tones, 50 Ohm per side
vrf1p rfp_s rfp_t sin(0 {tone_emf} 4.092g {tone_start} 0 0)
vrf2p rfp_t 0 sin(0 {tone_emf} 4.125g {tone_start} 0 0)
vrf1n rfn_s rfn_t sin(0 {tone_emf} 4.092g {tone_start} 0 180)
vrf2n rfn_t 0 sin(0 {tone_emf} 4.125g {tone_start} 0 180)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* LO, lo_amp peak per side through 50 Ohm
vlop lop_s 0 sin(0 {lo_amp} 3.96g 0 0 0)
vlon lon_s 0 sin(0 {lo_amp} 3.96g 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* Hold the calibration clock low. Its 100 MHz is off the 33 MHz grid, and
* the comparator's kick at 100 and 200 MHz, 1 and 2 MHz from the IM3
* products, moved the IIP3 by 0.1 dB with the window's start.
vclk clk_s 0 0
rclk clk_s clk 50

* fixed mid code 100000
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

.control
save v(bbp) v(bbn)
tran 5p 75.76n 0 5p
let vout = v(bbp) - v(bbn)
let vbbp = v(bbp)
let vbbn = v(bbn)
write two_tone.raw vout vbbp vbbn
echo "two-tone run done"
.endc
.end
