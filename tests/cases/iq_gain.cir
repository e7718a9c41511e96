* known I/Q outputs of the three bands
* Gain of I and Q in dB, Q phase less I phase, LO peak at gates ip in qp qn:
* 3432: 12.0, 12.15, +91.5 deg, 0.38 0.39 0.37 0.40 V
* 3960: 13.0, 12.7, +89.5 deg, 0.36 0.41 0.38 0.38 V
* 4488: 11.5, 11.45, +89.0 deg, 0.42 0.39 0.385 0.395 V
* Every I output carries a 5 mV LO leak and a 40 mV step at 30.303 ns that
* dies within a few ns. The common modes are 1.40 V (I) and 1.38 V (Q), and the
* supply current is 8 mA with a 1 mA LO ripple.

* band 3432
vif_i3432 i3432_tone 0 sin(0 56.3003m 132meg 0 0 30)
vleak_i3432 i3432_leak i3432_tone sin(0 5m 3.432g)
vstep_i3432 i3432 i3432_leak exp(0 -40m 30.303n 0.2n 31.3n 1n)
vif_q3432 q3432 0 sin(0 57.281m 132meg 0 0 121.5)
vgate_ip3432 gip3432 0 sin(0.9 0.38 3.432g 0 0 0)
vgate_in3432 gin3432 0 sin(0.9 0.39 3.432g 0 0 180)
vgate_qp3432 gqp3432 0 sin(0.9 0.37 3.432g 0 0 -90)
vgate_qn3432 gqn3432 0 sin(0.9 0.40 3.432g 0 0 90)
vsup3432 s3432 0 sin(8m 1m 3.432g)

* band 3960
vif_i3960 i3960_tone 0 sin(0 63.17m 132meg 0 0 -70)
vleak_i3960 i3960_leak i3960_tone sin(0 5m 3.96g)
vstep_i3960 i3960 i3960_leak exp(0 -40m 30.303n 0.2n 31.3n 1n)
vif_q3960 q3960 0 sin(0 61.0254m 132meg 0 0 19.5)
vgate_ip3960 gip3960 0 sin(0.9 0.36 3.96g 0 0 0)
vgate_in3960 gin3960 0 sin(0.9 0.41 3.96g 0 0 180)
vgate_qp3960 gqp3960 0 sin(0.9 0.38 3.96g 0 0 -90)
vgate_qn3960 gqn3960 0 sin(0.9 0.38 3.96g 0 0 90)
vsup3960 s3960 0 sin(8m 1m 3.96g)

* band 4488
vif_i4488 i4488_tone 0 sin(0 53.1509m 132meg 0 0 150)
vleak_i4488 i4488_leak i4488_tone sin(0 5m 4.488g)
vstep_i4488 i4488 i4488_leak exp(0 -40m 30.303n 0.2n 31.3n 1n)
vif_q4488 q4488 0 sin(0 52.8458m 132meg 0 0 239)
vgate_ip4488 gip4488 0 sin(0.9 0.42 4.488g 0 0 0)
vgate_in4488 gin4488 0 sin(0.9 0.39 4.488g 0 0 180)
vgate_qp4488 gqp4488 0 sin(0.9 0.385 4.488g 0 0 -90)
vgate_qn4488 gqn4488 0 sin(0.9 0.395 4.488g 0 0 90)
vsup4488 s4488 0 sin(8m 1m 4.488g)

* output common modes
vcommon_i cm_i 0 dc 1.40
vcommon_q cm_q 0 dc 1.38

.control
set filetype=binary
tran 5p 60.62n 0 5p
foreach band 3432 3960 4488
  let vout_i = v(i{$band})
  let vout_q = v(q{$band})
  let gate_ip = v(gip{$band})
  let gate_in = v(gin{$band})
  let gate_qp = v(gqp{$band})
  let gate_qn = v(gqn{$band})
  let vcm_i = v(cm_i)
  let vcm_q = v(cm_q)
  let isup = v(s{$band})
  write iq_gain_{$band}.raw vout_i vout_q gate_ip gate_in gate_qp gate_qn vcm_i vcm_q isup
end
.endc
.end
