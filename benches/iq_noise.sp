* DSB noise figure estimate of the I/Q pair, I path

.include cells/mixer_iq_top.spice
.include benches/bench_iref.spice

* supply and reference current
vdd vdd 0 {vdd}
xiref iref vdd bench_iref

xdut rfp rfn lop lon bbp bbn bbqp bbqn iref clk comp comp_q
+ code5 code4 code3 code2 code1 code0 half code5 code4 code3 code2 code1 code0 half vdd 0 mixer_iq_top

* half-LSB trim bit held low through 50 Ohm
rhalf half 0 50 noisy=0

* RF port, one floating source with 50 Ohm per side
* The port resistors are noiseless because the post script adds the source noise at 290 K.
vrf rfp_s rfn_s dc 0 ac 1
rrfp rfp_s rfp 50 noisy=0
rrfn rfn_s rfn 50 noisy=0

* LO port at rest, noiseless 50 Ohm
vlop lop_s 0 0
vlon lon_s 0 0
rlop lop_s lop 50 noisy=0
rlon lon_s lon 50 noisy=0

* quad gates held at one LO phase, Q a quarter period behind I
* The 1 mH feeds set the gate DC from vlo_cm and leave the gates their own AC path
* through lo_coupling to the LO buffer, at the IF and in the bands.
vqp qp_s xdut.xpair.vlo_cm dc 0.4
vqn qn_s xdut.xpair.vlo_cm dc -0.4
lqp qp_s xdut.xpair.lop_gi 1m
lqn qn_s xdut.xpair.lon_gi 1m
vqqp qqp_s xdut.xpair.vlo_cm dc 0
vqqn qqn_s xdut.xpair.vlo_cm dc 0
lqqp qqp_s xdut.xpair.lop_gq 1m
lqqn qqn_s xdut.xpair.lon_gq 1m

* calibration clock held high
vclk clk_s 0 {vdd}
rclk clk_s clk 50 noisy=0

* code pins at mid code 100000
vc5 c5_s 0 {vdd}
vc4 c4_s 0 0
vc3 c3_s 0 0
vc2 c2_s 0 0
vc1 c1_s 0 0
vc0 c0_s 0 0
rc5 c5_s code5 50 noisy=0
rc4 c4_s code4 50 noisy=0
rc3 c3_s code3 50 noisy=0
rc2 c2_s code2 50 noisy=0
rc1 c1_s code1 50 noisy=0
rc0 c0_s code0 50 noisy=0

* baseband loads and output test currents
cbp bbp 0 0.5p
cbn bbn 0 0.5p
cbqp bbqp 0 0.5p
cbqn bbqn 0 0.5p
itp 0 bbp dc 0 ac 0
itn 0 bbn dc 0 ac 0 180

* output short for the conversion runs
* The capacitors are raised to 1 uF only while the RF current is read.
vscp bbp scp 0
vscn bbn scn 0
cscp scp 0 1e-18
cscn scn 0 1e-18

* This is an estimate, because ngspice has no periodic noise analysis. The quad is held
* at 16 static phases of the LO sine. The post script takes the RF-side devices from the
* band-centre run at phase 0, with the quad switched, and the output-side devices from the
* IF runs averaged in power over the phases, so that each device counts once.
.control
set num_threads=1
echo "noise: estimate from 16 static LO phases, ngspice has no periodic noise analysis"

* operating point, quad switched
op
let vcm_out_v = (v(bbp) + v(bbn))/2
echo "vcm_out_v = $&vcm_out_v"

* run each static phase of the 0.4 V peak LO
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let drive = 0.4*cos(2*pi*$k/16)
  let drive_q = 0.4*sin(2*pi*$k/16)
  alter vqp dc = $&drive
  alter vqn dc = -$&drive
  alter vqqp dc = $&drive_q
  alter vqqn dc = -$&drive_q
  echo "noise: phase $k of 16, gate drive $&drive V"

  * output impedance at the IF
  alter vrf acmag=0
  alter itp acmag=0.5
  alter itn acmag=0.5
  ac lin 1 132meg 132meg
  let z_out = v(bbp) - v(bbn)
  write if_impedance_{$k}.raw z_out

  * output noise at the IF
  alter vrf acmag=1
  alter itp acmag=0
  alter itn acmag=0
  * A one-point run makes no integrated plot, so the spectrum is the current plot.
  noise v(bbp,bbn) vrf lin 1 132meg 132meg 1
  write if_noise_{$k}.raw

  * RF current into the shorted outputs
  alter cscp capacitance=1e-6
  alter cscn capacitance=1e-6
  ac lin 3 3.432g 4.488g
  let rf_current = i(vscp) - i(vscn)
  write rf_current_{$k}.raw rf_current
  alter cscp capacitance=1e-18
  alter cscn capacitance=1e-18

  * RF-side noise with the quad switched
  if $k = 0
    noise v(bbp,bbn) vrf lin 3 3.432g 4.488g 1
    setplot previous
    write rf_noise.raw
  end
  destroy all
end
.endc
.end
