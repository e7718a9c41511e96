I/Q pair RF port return loss

.include cells/mixer_iq_top.spice
.include benches/bench_iref.spice

* supply and reference current
vdd vdd 0 {vdd}
xiref iref vdd bench_iref

xdut rfp rfn lop lon bbip bbin bbqp bbqn iref clk comp_i comp_q
+ code5 code4 code3 code2 code1 code0 half code5 code4 code3 code2 code1 code0 half vdd 0 mixer_iq_top

* half-LSB trim bits held low through 50 Ohm
rhalf half 0 50

* RF port, 1 V differential EMF through 50 Ohm per side
vrfp rfp_s 0 dc 0 ac 0.5
vrfn rfn_s 0 dc 0 ac 0.5 180
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* LO pins at static levels through 50 Ohm
* lo_buffer's input capacitors block these levels and lo_coupling blocks its
* outputs, so both quads sit balanced at vlo_cm, as in the single mixer's bench.
vlop lop_s 0 0.4
vlon lon_s 0 -0.4
rlop lop_s lop 50
rlon lon_s lon 50

* calibration clock held high through 50 Ohm
vclk clk_s 0 {vdd}
rclk clk_s clk 50

* both paths at mid code 100000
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

* baseband loads
cbip bbip 0 0.5p
cbin bbin 0 0.5p
cbqp bbqp 0 0.5p
cbqn bbqn 0 0.5p

.control
set num_threads=1
op
let i_supply_ma = -1000*i(vdd)
let vcm_i_v = (v(bbip) + v(bbin))/2
let vcm_q_v = (v(bbqp) + v(bbqn))/2
echo "iq_s11: supply current and output common modes at the operating point"
print i_supply_ma vcm_i_v vcm_q_v

* sweep the port and save the port voltage
* With a 1 V EMF and 50 Ohm per side, S11 = 2*vport - 1.
ac lin 201 3.0g 5.0g
let vport = v(rfp) - v(rfn)
write s11.raw vport
let s11_local = db(2*vport - 1)
meas ac s11_check_db max s11_local from=3.168g to=4.752g
.endc
.end
