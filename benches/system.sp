majorband-mixer system bench with the trim logic

* Reset is held across two clock edges, en rises 0.1 ns after the rising
* edge at 21 ns, the offset is read from 115 ns with the RF port terminated,
* and the RF tone starts at 123 ns, 132 MHz above the 3.960 GHz LO. The
* post script holds the same times.
.param rf_emf=14.142m
.param offset_codes=0

.include cells/mixer_top.spice
.include benches/bench_iref.spice

* supply and bias
vvdd vdd 0 {vdd}
xiref iref vdd bench_iref

* RF balun, 50 Ohm per side, silent until 123 ns
vrfp rfp_s 0 sin(0 {rf_emf} 4.092g 123n 0 0)
vrfn rfn_s 0 sin(0 {rf_emf} 4.092g 123n 0 180)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* LO, 0.4 V peak per side through 50 Ohm
vlop lop_s 0 sin(0 0.4 3.96g 0 0 0)
vlon lon_s 0 sin(0 0.4 3.96g 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* calibration clock, rising edges at 1 ns + 10 ns k
vclk clk_s 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 4.9n 10n)
rclk clk_s clk 50

* reset and enable
vrst rst_s 0 pwl(0 0 15.45n 0 15.55n {vdd})
rrst rst_s rst_n 50
ven en_s 0 pwl(0 0 21.05n 0 21.15n {vdd})
ren en_s en 50

* trim logic through bridges
* The d_cosim delay is the routed block's latest arrival at code, done and half
* after the rising edge at its clk port, at the slow Liberty corner
* (ss_n40C_1v60, 5% late derate), with the clk driver and the clock tree:
* clk_to_code_slow_ns = 1.4590 from scripts/flow.sh on the trim logic with
* the half bit (code[5] is the latest of the eight outputs). The code
* then reaches the DAC switch gates 1.5 to 1.6 ns after the rising clock
* crossing, and the strobe chain in mixer_top strobes the comparator at
* least 4 ns later. done and half leave the logic at the same edge as the
* last code change, through the same kind of bridge.
.model trim_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model trim_logic d_cosim(simulation="$ROOT/build/logic/trim_sar_cosim.so" delay=1.4590n)
.model trim_dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
atrim_in [clk rst_n en comp] [clk_d rst_n_d en_d comp_d] trim_adc
atrim [clk_d rst_n_d en_d comp_d] [code5_d code4_d code3_d code2_d code1_d code0_d done_d half_d] trim_logic
atrim_out [code5_d code4_d code3_d code2_d code1_d code0_d done_d half_d] [code5 code4 code3 code2 code1 code0 done half] trim_dac

* untrimmed offset of offset_codes trim steps, positive raises bbp
* A code step moves the differential DAC current by two LSB units, so the
* copy is 2 |offset_codes| LSB fingers from vb_dac into one output. A .if
* makes ngspice evaluate parameters in file order, which the kit's resistor
* models fail, so the copy is wired through 1 mOhm or 1 TOhm instead. At 0 it
* is cut off from both outputs and from vb_dac.
xoffset offset_d offset_g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=6.58 ps=6.58
+ m={max(2*abs(offset_codes), 1)}
roffset_p offset_d bbp {offset_codes > 0 ? 1m : 1e12}
roffset_n offset_d bbn {offset_codes < 0 ? 1m : 1e12}
roffset_g offset_g xdut.xpath.vb_dac {offset_codes != 0 ? 1m : 1e12}
roffset_off offset_g vdd {offset_codes != 0 ? 1e12 : 1m}

* next-stage load
cloadp bbp 0 0.5p
cloadn bbn 0 0.5p

xdut rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half vdd 0 mixer_top

.control
save v(iref) v(vdd) v(bbp) v(bbn) v(en) v(done) v(clk) v(comp) v(xdut.xpath.c5) v(xdut.xpath.c4) v(xdut.xpath.c3) v(xdut.xpath.c2) v(xdut.xpath.c1) v(xdut.xpath.c0) i(vvdd)
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(xdut.xpath.ch) v(xdut.xpath.strobe)
tran 5p 153.4n 0 5p
meas tran iref_avg avg v(iref) from=100n to=115n
meas tran vdd_avg avg v(vdd) from=100n to=115n
let iref_headroom_v = vdd_avg - iref_avg
echo "v_iref = $&iref_avg"
echo "iref_headroom_v = $&iref_headroom_v"

* untrimmed output at the MSB trial code, 19 LO periods before en
meas tran untrimmed_p avg v(bbp) from=16.2020n to=21n
meas tran untrimmed_n avg v(bbn) from=16.2020n to=21n
let untrimmed_mv = 1000*(untrimmed_p - untrimmed_n)
echo "untrimmed_mv = $&untrimmed_mv"

let vout = v(bbp)-v(bbn)
let vcm = (v(bbp)+v(bbn))/2
let en = v(en)
let done = v(done)
let clk = v(clk)
let comp = v(comp)
let c5 = v(xdut.xpath.c5)
let c4 = v(xdut.xpath.c4)
let c3 = v(xdut.xpath.c3)
let c2 = v(xdut.xpath.c2)
let c1 = v(xdut.xpath.c1)
let c0 = v(xdut.xpath.c0)
let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let half = v(half)
let ch = v(xdut.xpath.ch)
let strobe = v(xdut.xpath.strobe)
let isup = -i(vvdd)
write system.raw vout vcm en done clk comp c5 c4 c3 c2 c1 c0 ch code5 code4 code3 code2 code1 code0 half strobe isup
.endc
.end
