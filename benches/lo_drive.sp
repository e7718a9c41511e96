majorband-mixer LO drive bench for the I/Q pair

* lo_buffer and mixer_iq_pair as in mixer_iq_top, with the buffer on a supply
* source of its own. The LO runs 2 ns to settle, and each quad gate's
* fundamental is then fitted over the next ten LO periods.
.param flo_mhz=3432

.include cells/mixer_iq_top.spice
.include benches/bench_iref.spice

* supply and bias
vvdd vdd 0 {vdd}
vbuf vdd vdd_buffer 0
xiref iref vdd bench_iref

* RF port terminated, 50 Ohm per side
rrfp rfp 0 50
rrfn rfn 0 50

* LO, 0.4 V peak per side through 50 Ohm
vlop lop_s 0 dc 0 ac 0.5 sin(0 0.4 {flo_mhz*1e6} 0 0 0)
vlon lon_s 0 dc 0 ac 0.5 180 sin(0 0.4 {flo_mhz*1e6} 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50

* clock held low through 50 Ohm
rclk clk 0 50

* both trim codes fixed at 100000, half low
vcodei5 codei5_s 0 {vdd}
rcodei5 codei5_s codei5 50
rcodei4 codei4 0 50
rcodei3 codei3 0 50
rcodei2 codei2 0 50
rcodei1 codei1 0 50
rcodei0 codei0 0 50
rhalfi halfi 0 50
vcodeq5 codeq5_s 0 {vdd}
rcodeq5 codeq5_s codeq5 50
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

xlobuf lop lon loip loin loqp loqn iref vdd_buffer 0 lo_buffer
xpair rfp rfn loip loin loqp loqn bbip bbin bbqp bbqn iref clk comp_i comp_q
+ codei5 codei4 codei3 codei2 codei1 codei0 halfi
+ codeq5 codeq4 codeq3 codeq2 codeq1 codeq0 halfq vdd 0 mixer_iq_pair

.control
* LO port impedance per side at the band centres
ac lin 3 3.432g 4.488g
let port_ohm = mag(v(lop)/(v(lop_s) - v(lop)))*50
let port_min = vecmin(port_ohm)
print port_ohm
echo "lo_port_min_ohm = $&port_min"

set peak_min = 1e3
set peak_max = 0
set phase_error = 0
set power_max = 0
set peaks_read = 0
set phases_read = 0
set powers_read = 0
save v(xpair.lop_gi) v(xpair.lon_gi) v(xpair.lop_gq) v(xpair.lon_gq) v(vdd) i(vbuf)
foreach band 3432 3960 4488
  alterparam flo_mhz=$band
  reset

  * run the settling time and ten whole periods, 100 points a period
  let flo = $band*1e6
  let tstep = 1/(100*flo)
  let tstart = 2e-9
  let tstop = tstart + 10/flo
  tran $&tstep $&tstop $&tstart $&tstep
  linearize

  * drop the closing point, so the window holds whole periods only
  let last = length(time) - 2
  let t = time[0,$&last]
  let cw = cos(2*pi*$band*1e6*t)
  let sw = sin(2*pi*$band*1e6*t)

  * fundamental peak at each quad gate
  foreach node lop_gi lon_gi lop_gq lon_gq
    unlet x peak
    let x = v(xpair.$node)
    let x = x[0,$&last]
    let peak = 2*sqrt(mean(x*cw)^2 + mean(x*sw)^2)
    echo "band $band $node peak $&peak V"
    if peak >= 0
      let peaks_read = $peaks_read + 1
      set peaks_read = "$&peaks_read"
    end
    if peak < $peak_min
      set peak_min = "$&peak"
    end
    if peak > $peak_max
      set peak_max = "$&peak"
    end
  end

  * phase of the differential I gate voltage against the Q one
  unlet xi xq ci si cq sq dot cross lead departure
  let xi = v(xpair.lop_gi) - v(xpair.lon_gi)
  let xq = v(xpair.lop_gq) - v(xpair.lon_gq)
  let xi = xi[0,$&last]
  let xq = xq[0,$&last]
  let ci = mean(xi*cw)
  let si = mean(xi*sw)
  let cq = mean(xq*cw)
  let sq = mean(xq*sw)
  let dot = ci*cq + si*sq
  let cross = ci*sq - si*cq
  let lead = 90*cross/abs(cross)
  if dot > 0
    let lead = atan(cross/dot)*180/pi
  end
  if dot < 0
    let lead = atan(cross/dot)*180/pi + 180
    if cross < 0
      let lead = lead - 360
    end
  end
  let departure = abs(lead - 90)
  if departure > 180
    let departure = 360 - departure
  end
  echo "band $band I leads Q by $&lead deg"
  if departure >= 0
    let phases_read = $phases_read + 1
    set phases_read = "$&phases_read"
  end
  if departure > $phase_error
    set phase_error = "$&departure"
  end

  * buffer power over the window
  unlet ibuf vsup power
  let ibuf = i(vbuf)
  let vsup = v(vdd)
  let power = 1000*mean(ibuf[0,$&last]*vsup[0,$&last])
  echo "band $band buffer power $&power mW"
  if power >= 0
    let powers_read = $powers_read + 1
    set powers_read = "$&powers_read"
  end
  if power > $power_max
    set power_max = "$&power"
  end
  echo "band $band done"
end

* print the figures only when every fit gave a number
if $peaks_read = 12 & $phases_read = 3 & $powers_read = 3
  echo "lo_peak_min_v = $peak_min"
  echo "lo_peak_max_v = $peak_max"
  echo "lo_phase_error_deg = $phase_error"
  echo "lo_buffer_power_mw = $power_max"
else
  echo "lo_drive: $peaks_read of 12 peaks, $phases_read of 3 phases and $powers_read of 3 powers were read, no figures printed"
end
.endc
.end
