majorband-mixer I/Q model fit, RF paths, output impedances and conversion

* The placeholders are filled in by scripts/iq_model_bench.py. Every run below
* is one netlist, so the fit of a mismatch sample comes from one die.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/mixer_iq_top.spice
.include @ROOT@/benches/bench_iref.spice

.param flo_mhz=3960

* supply and reference current
vvdd vdd 0 {vdd}
xiref iref vdd bench_iref

xdut rfp rfn lop lon bbip bbin bbqp bbqn iref clk comp_i comp_q
+ code5 code4 code3 code2 code1 code0 half code5 code4 code3 code2 code1 code0 half vdd 0 mixer_iq_top

* half-LSB trim bits held low through 50 Ohm
rhalf half 0 50

* RF port, 1 V differential ac EMF through 50 Ohm per side, and in the
* transients a -30 dBm tone 264 MHz above the LO
vrfp rfp_s 0 dc 0 ac 0.5 sin(0 @RF_EMF@ {flo_mhz*1e6 + @TONE_IF@} 0 0 0)
vrfn rfn_s 0 dc 0 ac 0.5 180 sin(0 @RF_EMF@ {flo_mhz*1e6 + @TONE_IF@} 0 0 180)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* LO, 0.4 V peak per side through 50 Ohm
vlop lop_s 0 sin(0 0.4 {flo_mhz*1e6} 0 0 0)
vlon lon_s 0 sin(0 0.4 {flo_mhz*1e6} 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* calibration clock held high, both paths at mid code 100000
vclk clk_s 0 {vdd}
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

* baseband loads, and a differential test current into each path's outputs
cbip bbip 0 0.5p
cbin bbin 0 0.5p
cbqp bbqp 0 0.5p
cbqn bbqn 0 0.5p
iinj_i bbin bbip dc 0 ac 0
iinj_q bbqn bbqp dc 0 ac 0

.control
set num_threads=1
op

* RF to each path's tail coils at both tones of each band
* lo_coupling blocks the static LO, so both quads sit balanced at vlo_cm.
foreach band @BANDS@
  foreach offset 132 @TONE_IF_MHZ@
    let tone = $band*1e6 + $offset*1e6
    ac lin 1 $&tone $&tone
    let tail_i = l.xdut.xpair.xcoils_i.lp#branch - l.xdut.xpair.xcoils_i.ln#branch
    let tail_q = l.xdut.xpair.xcoils_q.lp#branch - l.xdut.xpair.xcoils_q.ln#branch
    write iq_rf_{$band}_{$offset}.raw tail_i tail_q
  end
end

* output transimpedance of each path at both IFs
alter vrfp acmag=0
alter vrfn acmag=0
alter iinj_i acmag=1
ac lin 1 132e6 132e6
let z_i = v(bbip) - v(bbin)
write iq_zi_if.raw z_i
ac lin 1 @TONE_IF@ @TONE_IF@
let z_i = v(bbip) - v(bbin)
write iq_zi_tone.raw z_i
alter iinj_i acmag=0
alter iinj_q acmag=1
ac lin 1 132e6 132e6
let z_q = v(bbqp) - v(bbqn)
write iq_zq_if.raw z_q
ac lin 1 @TONE_IF@ @TONE_IF@
let z_q = v(bbqp) - v(bbqn)
write iq_zq_tone.raw z_q

* conversion of the RF tone with the LO running, one short run per band
save v(xdut.xpair.lop_gi) v(xdut.xpair.lon_gi) v(xdut.xpair.lop_gq) v(xdut.xpair.lon_gq) v(lop) v(lon)
save v(bbip) v(bbin) v(bbqp) v(bbqn)
foreach band @BANDS@
  alterparam flo_mhz=$band
  reset
  tran @STEP@ @STOP@ 0 @STEP@
  let lo_i = v(xdut.xpair.lop_gi) - v(xdut.xpair.lon_gi)
  let lo_q = v(xdut.xpair.lop_gq) - v(xdut.xpair.lon_gq)
  let lo_port = v(lop) - v(lon)
  let vout_i = v(bbip) - v(bbin)
  let vout_q = v(bbqp) - v(bbqn)
  write iq_tone_{$band}.raw lo_i lo_q lo_port vout_i vout_q
end
.endc
.end
