* RF port return loss

.include cells/mixer_top.spice
.include benches/bench_iref.spice

* supply and reference current
vdd vdd 0 {vdd}
xiref iref vdd bench_iref

xdut rfp rfn lop lon bbp bbn iref clk comp code5 code4 code3 code2 code1 code0 half vdd 0 mixer_top

* half-LSB trim bit held low through 50 Ohm
rhalf half 0 50

* RF port, 1 V differential EMF through 50 Ohm per side
vrfp rfp_s 0 dc 0 ac 0.5
vrfn rfn_s 0 dc 0 ac 0.5 180
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* LO pins at static levels through 50 Ohm
* The series capacitors of lo_coupling block these levels, so the quad stays balanced.
vlop lop_s 0 0.4
vlon lon_s 0 -0.4
rlop lop_s lop 50
rlon lon_s lon 50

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

* baseband load
cbp bbp 0 0.5p
cbn bbn 0 0.5p

.control
set num_threads=1
op
let i_supply_ma = -1000*i(vdd)
let vcm_out_v = (v(bbp) + v(bbn))/2
echo "s11: supply current and output common mode at the operating point"
print i_supply_ma vcm_out_v
let v_iref = v(iref)
let iref_headroom_v = v(vdd) - v(iref)
echo "v_iref = $&v_iref"
echo "iref_headroom_v = $&iref_headroom_v"

* sweep the port and save the port voltage
* With a 1 V EMF and 50 Ohm per side, S11 = 2*vport - 1.
ac lin 201 3.0g 5.0g
let vport = v(rfp) - v(rfn)
write s11.raw vport

* print a local check of the band edge return loss
let s11_local = db(2*vport - 1)
meas ac s11_check_db max s11_local from=3.168g to=4.752g
.endc
.end
