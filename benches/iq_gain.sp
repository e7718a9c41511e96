majorband-mixer I/Q gain and quadrature bench

* RF at -30 dBm available into 100 Ohm, 132 MHz above each band's LO, with the
* LO alone for the first four IF periods as in the single mixer's gain bench.
.param flo_mhz=3432
.param rf_emf=14.142m
.param rf_start=30.303n
.param lo_amp=0.4

.include cells/mixer_iq_top.spice
.include benches/bench_iref.spice

* supply and bias
vvdd vdd 0 {vdd}
xiref iref vdd bench_iref

* RF balun, 50 Ohm per side
vrfp rfp_s 0 sin(0 {rf_emf} {(flo_mhz+132)*1e6} {rf_start} 0 0)
vrfn rfn_s 0 sin(0 {rf_emf} {(flo_mhz+132)*1e6} {rf_start} 0 180)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* LO, lo_amp peak per side through 50 Ohm
vlop lop_s 0 sin(0 {lo_amp} {flo_mhz*1e6} 0 0 0)
vlon lon_s 0 sin(0 {lo_amp} {flo_mhz*1e6} 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* calibration clock
vclk clk_s 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 4.9n 10n)
rclk clk_s clk 50

* mid code 100000 on both paths
vcode_hi code_hi 0 {vdd}
rcodei5 code_hi codei5 50
rcodeq5 code_hi codeq5 50
rcodei4 codei4 0 50
rcodei3 codei3 0 50
rcodei2 codei2 0 50
rcodei1 codei1 0 50
rcodei0 codei0 0 50
rhalfi halfi 0 50
rcodeq4 codeq4 0 50
rcodeq3 codeq3 0 50
rcodeq2 codeq2 0 50
rcodeq1 codeq1 0 50
rcodeq0 codeq0 0 50
rhalfq halfq 0 50

* next-stage load
cloadip bbip 0 0.5p
cloadin bbin 0 0.5p
cloadqp bbqp 0 0.5p
cloadqn bbqn 0 0.5p

xdut rfp rfn lop lon bbip bbin bbqp bbqn iref clk comp_i comp_q
+ codei5 codei4 codei3 codei2 codei1 codei0 halfi
+ codeq5 codeq4 codeq3 codeq2 codeq1 codeq0 halfq vdd 0 mixer_iq_top

.control
save v(bbip) v(bbin) v(bbqp) v(bbqn) i(vvdd)
+ v(xdut.xpair.lop_gi) v(xdut.xpair.lon_gi) v(xdut.xpair.lop_gq) v(xdut.xpair.lon_gq)
foreach band 3432 3960 4488
  alterparam flo_mhz=$band
  reset
  tran 5p 60.62n 0 5p
  let vout_i = v(bbip)-v(bbin)
  let vout_q = v(bbqp)-v(bbqn)
  let vcm_i = (v(bbip)+v(bbin))/2
  let vcm_q = (v(bbqp)+v(bbqn))/2
  let gate_ip = v(xdut.xpair.lop_gi)
  let gate_in = v(xdut.xpair.lon_gi)
  let gate_qp = v(xdut.xpair.lop_gq)
  let gate_qn = v(xdut.xpair.lon_gq)
  let isup = -i(vvdd)
  write iq_gain_{$band}.raw vout_i vout_q vcm_i vcm_q gate_ip gate_in gate_qp gate_qn isup
  echo "band $band done"
end
.endc
.end
